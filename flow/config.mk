# SABRIT search logic on sky130hd

export SABRIT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sabrit_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(SABRIT_ROOT)/rtl/sabrit_reset_sync.sv $(SABRIT_ROOT)/rtl/sabrit_cal.sv
export SDC_FILE = $(SABRIT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners that bracket 1.71 to 1.89 V and -20 to 85 C
# The kit has no Liberty at the range's own ends, so the nearest views outside
# it are used: ss at 1.60 V and ff at 1.95 V. Both are taken at -40 C, because
# the cold ss view is the slower one at 1.60 V, and the cold ff view has the
# faster registers and gave the block less hold slack than the view at 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The die is wide enough for two straps of each upper grid layer.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 8 8 72 72
export PLACE_DENSITY = 0.5

# Per-corner slack after routing
export POST_FINAL_REPORT_TCL = $(SABRIT_ROOT)/flow/corner_slack.tcl
