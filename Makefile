PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCES := checkerboard access_low access_high solid_low solid_high write power standby smoke
STIMULI := $(SEQUENCES:%=build/stim/%.spice)

.PHONY: all stimulus layout pytest signoff test checkerboard leakage retention pending clean

all: stimulus

stimulus: $(STIMULI)

build/stim/%.spice: sram/stimulus.py
	$(PYTHON) -m sram.stimulus $* --out build/stim/$*

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The drawn blocks' LVS schematics are their netlists without the wire loads, which the
# extraction gives.
layout: build/layout/sram_column.spice build/layout/sram_column_io.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sram_column.tcl </dev/null

build/layout/%.spice: netlist/%.spice
	mkdir -p build/layout
	sed '/^C/d' $< > $@

# MAIN JOB
checkerboard: stimulus
	signoff sim signoff/preserve_sram.toml pattern_fresh access_100krad --corner tt --samples 0

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

signoff: stimulus layout pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff

# DESIGN SWEEPS OUTSIDE SIGN-OFF
leakage:
	mkdir -p build/leakage
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/leakage/
	PDK=ihp-sg13g2 SPICE_USERINIT_DIR=build/leakage ngspice -b benches/leakage_sweep.sp | grep -E '^(length_um|[0-9.]+ |cell_)'
	PDK=ihp-sg13g2 SPICE_USERINIT_DIR=build/leakage ngspice -b benches/leakage_blocks.sp | grep '^block_na'

# Retention limit of VSS_CELL for one dosed cell at its worst draws
retention:
	bash benches/retention.sh build/retention

clean:
	rm -rf build
