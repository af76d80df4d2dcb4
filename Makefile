# SABRIT build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
BUILD := build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sabrit_cal.sv
CORE_GDS := $(BUILD)/layout/sabrit_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all banks cal layout layout-png test check pending clean imd3-sweep

all: $(BUILD)/sabrit_cal.vvp

# Search logic for d_cosim
$(BUILD)/sabrit_cal.vvp: $(RTL)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $(RTL)

# Filter bank netlists from their generator
banks:
	$(PYTHON) tools/gen_filter_banks.py

# Core layout from its Magic script
# Magic exits 0 when the script fails, so the GDS is removed first and must
# be there afterwards.
layout: $(CORE_GDS)

$(CORE_GDS): layout/sabrit_core.tcl $(wildcard ip/core/*.spice)
	mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sabrit_core.tcl < /dev/null
	test -s $@

# Layout picture for the documents
layout-png: $(CORE_GDS)
	$(KLAYOUT_PYTHON) tools/layout_png.py $(CORE_GDS) doc/sabrit_core_layout.png

# Main job: power-up calibration at the typical corner
cal: all
	$(SIGNOFF) sim signoff/sabrit.toml cal --corner tt

# Measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off on every configuration
check: all layout test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# IMD3 against tone amplitude at the slow corner, recorded in doc/imd3_sweep.rst
imd3-sweep: all layout
	$(PYTHON) tools/imd3_sweep.py

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
