PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCES := checkerboard access_low access_high solid_low solid_high write power standby smoke
STIMULI := $(SEQUENCES:%=build/stim/%.spice)

.PHONY: all stimulus pytest signoff test checkerboard leakage crossings pending clean

all: stimulus

stimulus: $(STIMULI)

build/stim/%.spice: sram/stimulus.py
	$(PYTHON) -m sram.stimulus $* --out build/stim/$*

# MAIN JOB
checkerboard: stimulus
	signoff sim signoff/preserve_sram.toml pattern_fresh access_100krad --corner tt --samples 0

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

signoff: stimulus pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff

# DESIGN SWEEPS OUTSIDE SIGN-OFF
leakage:
	mkdir -p build/leakage
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/leakage/
	PDK=ihp-sg13g2 SPICE_USERINIT_DIR=build/leakage ngspice -b benches/leakage_sweep.sp | grep -E '^(length_um|[0-9.]+ |cell_)'

# CROSSINGS OUTSIDE THE CORNERS
# The shortest bench of each block, stressed where the bench is, once at each supply and
# temperature pairing that the corners leave out. Every crossing runs even when one fails, and
# the target fails if any did.
CROSSING_BENCHES := butterfly_100krad sense_offset write_100krad access_100krad
CROSSING_SAMPLES := 8
CROSSING_JOBS := 3
CROSSINGS := ss_1v08_125c ff_1v08_125c ff_1v32_m40c sf_1v08_125c fs_1v08_m40c
CROSSING_ss_1v08_125c := --corner ss_cold --at temp=125
CROSSING_ff_1v08_125c := --corner ff_hot --at vdd=1.08
CROSSING_ff_1v32_m40c := --corner ff_hot --at temp=-40
CROSSING_sf_1v08_125c := --corner sf_cold --at temp=125
CROSSING_fs_1v08_m40c := --corner fs_hot --at temp=-40

crossings: stimulus
	@mkdir -p build/crossings
	@status=0; $(foreach crossing,$(CROSSINGS),\
	echo "== $(crossing)"; \
	signoff sim signoff/preserve_sram.toml $(CROSSING_BENCHES) $(CROSSING_$(crossing)) \
	    --samples $(CROSSING_SAMPLES) -j $(CROSSING_JOBS) --out build/crossings/$(crossing) \
	    > build/crossings/$(crossing).txt 2>&1 || { status=1; echo "$(crossing) failed"; }; \
	cat build/crossings/$(crossing).txt;) exit $$status

clean:
	rm -rf build
