PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCES := checkerboard access_low access_high solid_low solid_high write power standby smoke march march_full
STIMULI := $(SEQUENCES:%=build/stim/%.spice)

.PHONY: all stimulus logic layout flow flow-picture pytest march_rtl signoff test checkerboard march-full datasheet leakage retention window energy model-curves crossings $(CROSSING_RUNS) pending clean

all: stimulus logic

stimulus: $(STIMULI)

build/stim/%.spice: sram/stimulus.py
	$(PYTHON) -m sram.stimulus $* --out build/stim/$*

# CONTROLLER
# d_cosim loads the controller compiled for Icarus
logic: build/logic/march_controller.vvp

build/logic/march_controller.vvp: logic/march_controller.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sram_column.tcl </dev/null

# CONTROLLER FLOW
FLOW_RESULTS := build/flow/results/ihp-sg13g2/march_controller/base

flow:
	bash flow/run.sh

flow-picture:
	klayout -zz -r flow/layout_picture.py -rd gds=$(FLOW_RESULTS)/6_final.gds \
	    -rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
	    -rd out=doc/march_controller_layout.png

# MAIN JOB
# A short write and read of both columns answers in a few minutes. The checkerboard then runs in
# the background with a line each minute, since ngspice prints nothing until a run ends.
MAIN_RUN := build/checkerboard

checkerboard: stimulus layout
	signoff sim signoff/preserve_sram.toml pattern_fresh -D fresh=smoke -D fresh_reads=4 \
	    --corner tt --samples 0 -j 1 --out $(MAIN_RUN)/smoke
	@echo "checkerboard and inverse at tt: 129 cycles, about 15 CPU minutes"
	@signoff sim signoff/preserve_sram.toml pattern_fresh access_100krad --corner tt --samples 0 \
	    --out $(MAIN_RUN)/checkerboard > $(MAIN_RUN)/checkerboard.txt 2>&1 & run=$$!; \
	seconds=0; while kill -0 $$run 2> /dev/null; do \
	    sleep 10; seconds=$$((seconds + 10)); \
	    [ $$((seconds % 60)) -eq 0 ] && echo "  still running after $$((seconds / 60)) min"; \
	done; cat $(MAIN_RUN)/checkerboard.txt; wait $$run

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

march_rtl:
	$(PYTHON) logic/march_bench.py

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

signoff: stimulus logic layout pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff

# The whole March C- on the macro at tt, 321 cycles through d_cosim (about 40 CPU minutes)
march-full: stimulus logic layout
	signoff sim signoff/preserve_sram.toml march_cosim -D march=march_full --corner tt -j 1 --out build/march_full

# DESIGN SWEEPS OUTSIDE SIGN-OFF
leakage:
	mkdir -p build/leakage
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/leakage/
	PDK=ihp-sg13g2 SPICE_USERINIT_DIR=build/leakage ngspice -b benches/leakage_sweep.sp | grep -E '^(length_um|[0-9.]+ |cell_)'
	PDK=ihp-sg13g2 SPICE_USERINIT_DIR=build/leakage ngspice -b benches/leakage_blocks.sp | grep '^block_na' \
	    | tee build/leakage/blocks.txt

# Retention limit of VSS_CELL for one dosed cell at its worst draws
retention:
	bash benches/retention.sh build/retention

FROM ?= 300
TO ?= 550

# The array's leakage asleep against a forced VSS_CELL, and with RUN set to a sleep_100krad run
# folder of `signoff sim`, the whole stressed macro asleep with VSS_CELL forced in 25 mV steps
# from FROM to TO (mV).
window:
	mkdir -p build/leakage
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/leakage/
	PDK=ihp-sg13g2 SPICE_USERINIT_DIR=build/leakage ngspice -b benches/array_leakage.sp | grep -E '^[0-9]+\s'
	if [ -n "$(RUN)" ]; then bash benches/retention_macro.sh $(RUN) build/window $(FROM) $(TO) 25; fi

# Switched energy by net at tt on the extracted column. The power bench runs first, so the table
# and the figure that it is set against come from the same tree. signoff sim exits non-zero when
# the row misses its limit, so only a run that printed no verdict on the row stops the target.
ENERGY_RUN := build/energy/power

energy: stimulus layout
	mkdir -p build/energy
	signoff sim signoff/preserve_sram.toml power --corner tt -j 1 --out $(ENERGY_RUN) \
	    > build/energy/power.txt 2>&1 || grep -q '^row power, missed' build/energy/power.txt \
	    || { tail -20 build/energy/power.txt; exit 1; }
	$(PYTHON) -m sram.energy --run $(ENERGY_RUN) --out build/energy

# READ-FAILURE CURVES
# The model bench at each corner, then the read-path model's failure probability per bit against
# dose and supply bounce for the datasheet. A corner whose row misses still leaves its parameters,
# so the runs' status is kept in their logs, and a corner that left none stops the curves.
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
MODEL_PARAMETERS := $(foreach corner,$(MODEL_CORNERS),build/model-runs/$(corner)/spec/model/$(corner)/params.json)

model-curves: stimulus layout
	@mkdir -p build/model-runs build/model
	@for corner in $(MODEL_CORNERS); do \
	    rm -rf build/model-runs/$$corner; \
	    signoff sim signoff/preserve_sram.toml model --corner $$corner --samples 0 -j 1 \
	        --out build/model-runs/$$corner > build/model-runs/$$corner.txt 2>&1; \
	    echo "$$corner: $$(head -1 build/model-runs/$$corner.txt)"; \
	done
	$(PYTHON) -m model.fail_prob $(MODEL_PARAMETERS) --out build/model/curves.csv --png build/model/curves.png

# CROSSINGS OUTSIDE THE CORNERS
# The shortest bench of each block, stressed where the bench is, once at each supply and
# temperature pairing that the corners leave out. Each bench and crossing is its own target, so
# `make -j 3 crossings` keeps three runs going. Every pair runs even when one fails, and the
# target fails if any did.
CROSSING_BENCHES := butterfly_100krad sense_offset write_100krad access_100krad standby sleep_100krad
CROSSING_SAMPLES_butterfly_100krad := 8
CROSSING_SAMPLES_sense_offset := 8
CROSSINGS := ss_1v08_125c ff_1v08_125c ff_1v32_m40c sf_1v08_125c fs_1v08_m40c
CROSSING_ss_1v08_125c := --corner ss_cold --at vdd=1.08 --at temp=125
CROSSING_ff_1v08_125c := --corner ff_hot --at vdd=1.08 --at temp=125
CROSSING_ff_1v32_m40c := --corner ff_hot --at vdd=1.32 --at temp=-40
CROSSING_sf_1v08_125c := --corner sf_cold --at vdd=1.08 --at temp=125
CROSSING_fs_1v08_m40c := --corner fs_hot --at vdd=1.08 --at temp=-40
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(CROSSING_BENCHES:%=crossing-$(crossing)-%))

# Benches without a sampled row still take --samples, so the count is 0 unless set above. Both
# vdd and temp are given, since a row's own sweep of either stands where the command line is silent.
define crossing_run
crossing-$(1)-$(2): stimulus
	@mkdir -p build/crossings/$(1)
	@signoff sim signoff/preserve_sram.toml $(2) $(CROSSING_$(1)) \
	    --samples $(or $(CROSSING_SAMPLES_$(2)),0) -j 1 --out build/crossings/$(1)/$(2) \
	    > build/crossings/$(1)/$(2).txt 2>&1; echo $$$$? > build/crossings/$(1)/$(2).status
endef
$(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(eval $(call crossing_run,$(crossing),$(bench)))))

crossings: $(CROSSING_RUNS)
	@status=0; for crossing in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo "== $$crossing $$bench"; cat build/crossings/$$crossing/$$bench.txt; \
	    test "$$(cat build/crossings/$$crossing/$$bench.status)" = 0 || { status=1; echo "FAILED"; }; \
	done; done; exit $$status

# DATASHEET CURVES
# From a whole sign-off run (DATASHEET_RUN, by default the last `make signoff`), whose model
# bench left its parameters at every corner, the read access at three more temperatures and the
# block leakage.
DATASHEET_RUN ?= build/signoff/preserve_sram
PLOTS := $(PYTHON) doc/datasheet_plots.py

build/datasheet/access/spec/values.csv: stimulus layout
	signoff sim signoff/preserve_sram.toml access_100krad --at temp=0,25,85 -j 3 --out build/datasheet/access

datasheet: build/datasheet/access/spec/values.csv leakage
	$(PLOTS) access $(DATASHEET_RUN) build/datasheet/access --out doc/access_temperature.png
	$(PLOTS) margin $(DATASHEET_RUN) --out doc/read_margin_spread.png
	$(PLOTS) standby build/leakage/blocks.txt --out doc/standby_breakdown.png
	$(PYTHON) -m model.fail_prob $(foreach corner,$(MODEL_CORNERS),$(DATASHEET_RUN)/spec/model/$(corner)/params.json) \
	    --out build/datasheet/curves.csv
	$(PLOTS) dose build/datasheet/curves.csv --out doc/dose.png

clean:
	rm -rf build
