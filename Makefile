# SABRIT build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
BUILD := build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sabrit_cal.sv

.PHONY: all banks cal test check pending clean imd3-sweep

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

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
