# SABRIT build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
BUILD := build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MODEL ?= model/sabrit_model.sv

# Logic sources, with the kit's views of the clock gate
# The defines header must come before the kit's Verilog.
RTL := rtl/sabrit_kit_defines.svh $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v \
	rtl/sabrit_reset_sync.sv rtl/sabrit_cal.sv
MODEL_TB := model/sabrit_model_tb.sv
CORE_GDS := $(BUILD)/layout/sabrit_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all banks cal layout layout-png test check pending clean imd3-sweep crossings mismatch \
	sources flow datasheet datasheet-alc model-fits model-mismatch model-gain model-ambient

all: $(BUILD)/sabrit_cal.vvp $(BUILD)/sabrit_model_tb.vvp

# Search logic for d_cosim
# The kit's library holds every cell, so the root is named.
$(BUILD)/sabrit_cal.vvp: $(RTL)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -s sabrit_cal -o $@ $(RTL)

# Search logic around the real-number model, for the model bench and records
$(BUILD)/sabrit_model_tb.vvp: $(RTL) $(MODEL) $(MODEL_TB)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -s sabrit_model_tb -o $@ $(RTL) $(MODEL) $(MODEL_TB)

# Filter bank netlists from their generator
banks:
	$(PYTHON) tools/gen_filter_banks.py

# Block layouts from their Magic scripts
# Magic exits 0 when a script fails, so the GDS is removed first and must be
# there afterwards.
BLOCKS := sabrit_core sabrit_gain_bank sabrit_r2 sabrit_c1_bank sabrit_c2_bank sabrit_replica sabrit_comparator \
	sabrit_alc
LAYOUTS := $(BLOCKS:%=$(BUILD)/layout/%.gds)
LAYOUT_LIB := layout/sabrit_layout.tcl
layout: $(LAYOUTS)

$(BUILD)/layout/sabrit_core.gds: $(wildcard ip/core/*.spice)
$(BUILD)/layout/sabrit_gain_bank.gds: ip/filter/sabrit_gain_bank.spice
$(BUILD)/layout/sabrit_r2.gds: ip/filter/sabrit_r2.spice
$(BUILD)/layout/sabrit_c1_bank.gds: ip/filter/sabrit_c1_bank.spice
$(BUILD)/layout/sabrit_c2_bank.gds: ip/filter/sabrit_c2_bank.spice
$(BUILD)/layout/sabrit_replica.gds: ip/cal/sabrit_replica.spice
$(BUILD)/layout/sabrit_comparator.gds: ip/cal/sabrit_comparator.spice
$(BUILD)/layout/sabrit_alc.gds: ip/alc/sabrit_alc.spice
$(BUILD)/layout/%.gds: layout/%.tcl $(LAYOUT_LIB)
	mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > $(BUILD)/layout/$*.log 2>&1 \
		|| { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	test -s $@ || { tail -20 $(BUILD)/layout/$*.log; exit 1; }

# Layout pictures for the documents, one a block
layout-png: $(LAYOUTS)
	@for block in $(BLOCKS); do \
		$(KLAYOUT_PYTHON) tools/layout_png.py $(BUILD)/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# Main job: power-up calibration at the typical corner
# --samples 0 leaves out the mismatch rows, which make check runs at the slow corner.
cal: all layout
	$(SIGNOFF) sim signoff/sabrit.toml cal --corner tt --samples 0

# Measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off on every configuration
check: all layout test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# IMD3 against tone amplitude at the slow, typical and fast corners, recorded in doc/imd3_sweep.rst
imd3-sweep: all layout
	$(PYTHON) tools/imd3_sweep.py

# Shortest benches at the crossings of the ranges, recorded in doc/crossings.rst
# Each crossing runs on its own, so that every table of sign-off's holds one corner.
# A bench that misses a row or fails must not stop the others, and the record lists it.
CROSSINGS_CONFIG := crossings/sabrit_crossings.toml
CROSSINGS := slow_cold_1v89 fast_hot_1v71 slow_low_passives fast_high_passives
crossings: all layout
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
mismatch: all layout
	@for corner in $(MISMATCH_CORNERS); do \
		out=$(BUILD)/mismatch/$$corner; mkdir -p $$out; \
		echo "mismatch $$corner: cal, 30 samples"; \
		$(SIGNOFF) sim signoff/sabrit.toml cal --corner $$corner --samples 30 -j 3 \
			--out $$out/cal > $$out/cal.log 2>&1; \
	done; true
	$(PYTHON) tools/record_runs.py mismatch doc/crossings.rst $(addprefix $(BUILD)/mismatch/,$(MISMATCH_CORNERS))

# Logic sources for the Icarus benches, one a line
sources:
	@for file in $(RTL); do echo "rtl $$file"; done
	@echo "model $(MODEL)"

# Search logic through the stock OpenROAD flow into build/flow
flow:
	flow/run_flow.sh

# Datasheet plots from their runs at the corners that each plot names
# The runs go to build/datasheet and the plots to doc/datasheet_*.png.
DATASHEET_CONFIG := datasheet/sabrit_datasheet.toml
DATASHEET_RUNS := $(BUILD)/datasheet
datasheet: all layout layout-png datasheet-alc
	@echo "datasheet: calibration and responses at tt, slow and fast"
	$(SIGNOFF) sim $(DATASHEET_CONFIG) cal datasheet_ac --corner tt,slow,fast --samples 0 -j 2 \
		--out $(DATASHEET_RUNS)/responses
	@echo "datasheet: loop gain at tt, gain code 4 and capacitor code 3"
	$(SIGNOFF) sim $(DATASHEET_CONFIG) stability --corner tt --at gain_code=4 --at cap_code=3 -j 2 \
		--out $(DATASHEET_RUNS)/stability
	@echo "datasheet: noise spectrum at fast"
	$(SIGNOFF) sim $(DATASHEET_CONFIG) noise --corner fast --samples 0 -j 2 --out $(DATASHEET_RUNS)/noise
	@echo "datasheet: IMD3 against amplitude at slow"
	$(PYTHON) tools/imd3_sweep.py --out $(DATASHEET_RUNS)/imd3 --corners slow --no-record
	$(PYTHON) tools/datasheet_plots.py $(DATASHEET_RUNS) doc

# Ambient-light cancellation figures of the datasheet
# The DAC's sweep at every corner and its noise at four codes at the hot
# corner, two runs at a time.
datasheet-alc: all layout
	@echo "datasheet: ALC DAC at tt, slow and fast"
	$(SIGNOFF) sim $(DATASHEET_CONFIG) alc --corner tt,slow,fast -j 2 --out $(DATASHEET_RUNS)/alc
	@echo "datasheet: ALC noise at codes 16, 64, 128 and 255 at fast"
	$(SIGNOFF) sim $(DATASHEET_CONFIG) noise_alc --corner fast --at alc_code=16,64,128,255 -j 2 \
		--out $(DATASHEET_RUNS)/noise_alc
	$(PYTHON) tools/datasheet_plots.py $(DATASHEET_RUNS) doc alc_dnl

# Model fitted at the slow, typical and fast corners, for the model's records
# Each fit is the model bench of sign-off, so a record names the run it was fitted in.
# A run that misses a row goes on, and the record lists what it missed.
MODEL_CORNERS := slow tt fast
MODEL_RECORDS := $(BUILD)/model_records
model-fits: all layout
	@mkdir -p $(MODEL_RECORDS)
	@for corner in $(MODEL_CORNERS); do \
		echo "model fit at $$corner"; \
		$(SIGNOFF) sim signoff/sabrit.toml model --corner $$corner --samples 0 \
			--out $(MODEL_RECORDS)/fit_$$corner > $(MODEL_RECORDS)/fit_$$corner.log 2>&1 \
			|| echo "model fit at $$corner missed a row or failed, see fit_$$corner.log"; \
	done

# Calibration spread over 1000 draws of the model, recorded in doc/model_records.rst
# The spreads come from 30 mismatch samples at slow of the comparator, the
# divider and the replica against the filter, two runs at a time.
model-mismatch: model-fits
	@echo "comparator and divider, 30 samples at slow"
	@$(SIGNOFF) sim signoff/sabrit.toml comparator divider --corner slow --samples 30 -j 2 \
		--out $(MODEL_RECORDS)/blocks > $(MODEL_RECORDS)/blocks.log 2>&1 \
		|| echo "comparator or divider missed a row or failed, see blocks.log"
	@echo "replica against filter, 30 samples at slow"
	@$(SIGNOFF) sim model/sabrit_model_records.toml replica_match --corner slow --samples 30 -j 2 \
		--out $(MODEL_RECORDS)/replica_match > $(MODEL_RECORDS)/replica_match.log 2>&1 \
		|| echo "replica_match failed, see replica_match.log"
	$(PYTHON) tools/model_records.py mismatch doc/model_records.rst $(MODEL_RECORDS)

# Response of the model at every gain code, against the zt bench, recorded in doc/model_records.rst
model-gain: model-fits
	@for corner in $(MODEL_CORNERS); do \
		echo "zt bench at $$corner"; \
		$(SIGNOFF) sim signoff/sabrit.toml zt --corner $$corner --samples 0 \
			--out $(MODEL_RECORDS)/zt_$$corner > $(MODEL_RECORDS)/zt_$$corner.log 2>&1 \
			|| echo "zt bench at $$corner missed a row or failed, see zt_$$corner.log"; \
	done
	$(PYTHON) tools/model_records.py gain doc/model_records.rst $(MODEL_RECORDS)

# Residual over the ambient range at every gain code, on the model, recorded in doc/model_records.rst
model-ambient: model-fits
	$(PYTHON) tools/model_records.py ambient doc/model_records.rst $(MODEL_RECORDS)

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
