# Counter flow settings for OpenROAD-flow-scripts

LOGIC_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = counter
export DESIGN_NICKNAME = counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_DIR)/counter.sv
export SDC_FILE = $(LOGIC_DIR)/counter.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# The kit has no 1.7 V view, so the slow view is taken at 1.6 V. There the flow
# times the routed counter slower at -40 C than at 100 C (register to register
# 4.41 ns against 4.14 ns), so ss_n40C_1v60 is used.
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib

# floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.4

# Write the worst setup and hold endpoints of each corner, because the stock
# report and metrics give only the worst over both corners.
export POST_FINAL_REPORT_TCL = $(LOGIC_DIR)/counter_corners.tcl
