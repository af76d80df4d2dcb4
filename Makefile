# SABRIT build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
BUILD := build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sabrit_cal.sv

.PHONY: all banks cal test check pending clean imd3-sweep crossings mismatch

all: $(BUILD)/sabrit_cal.vvp

# Search logic for d_cosim
$(BUILD)/sabrit_cal.vvp: $(RTL)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $(RTL)

# Filter bank netlists from their generator
banks:
	$(PYTHON) tools/gen_filter_banks.py

# Main job: power-up calibration at the typical corner
# --samples 0 leaves out the mismatch rows, which make check runs at the slow corner.
cal: all
	$(SIGNOFF) sim signoff/sabrit.toml cal --corner tt --samples 0

# Measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off on every configuration
check: all test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# IMD3 against tone amplitude at the slow corner, recorded in doc/imd3_sweep.rst
imd3-sweep: all
	$(PYTHON) tools/imd3_sweep.py

# Shortest benches at the crossings of the ranges, recorded in doc/crossings.rst
# Each crossing runs on its own, so that every table of sign-off's holds one corner.
# A bench that misses a row or fails must not stop the others, and the record lists it.
CROSSINGS_CONFIG := crossings/sabrit_crossings.toml
CROSSINGS := slow_cold_1v89 fast_hot_1v71 slow_low_passives fast_high_passives
crossings: all
	@for corner in $(CROSSINGS); do \
		out=$(BUILD)/crossings/$$corner; mkdir -p $$out; \
		echo "crossing $$corner: benches"; \
		$(SIGNOFF) sim $(CROSSINGS_CONFIG) zt startup noise imd3 decision cal --corner $$corner \
			--samples 0 -j 3 --out $$out/benches > $$out/benches.log 2>&1; \
		echo "crossing $$corner: stability at gain code 7 and capacitor code 7"; \
		$(SIGNOFF) sim $(CROSSINGS_CONFIG) stability --corner $$corner --at gain_code=7 --at cap_code=7 \
			-j 3 --out $$out/stability > $$out/stability.log 2>&1; \
		echo "crossing $$corner: comparator and divider, 30 samples"; \
		$(SIGNOFF) sim $(CROSSINGS_CONFIG) comparator divider --corner $$corner --samples 30 \
			-j 3 --out $$out/mismatch > $$out/mismatch.log 2>&1; \
	done; true
	$(PYTHON) tools/record_runs.py crossings doc/crossings.rst $(addprefix $(BUILD)/crossings/,$(CROSSINGS))

# Calibration with 30 mismatch samples at the slow and fast corners, recorded in doc/crossings.rst
MISMATCH_CORNERS := slow fast
mismatch: all
	@for corner in $(MISMATCH_CORNERS); do \
		out=$(BUILD)/mismatch/$$corner; mkdir -p $$out; \
		echo "mismatch $$corner: cal, 30 samples"; \
		$(SIGNOFF) sim signoff/sabrit.toml cal --corner $$corner --samples 30 -j 3 \
			--out $$out/cal > $$out/cal.log 2>&1; \
	done; true
	$(PYTHON) tools/record_runs.py mismatch doc/crossings.rst $(addprefix $(BUILD)/mismatch/,$(MISMATCH_CORNERS))

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
