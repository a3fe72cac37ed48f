# Sequencer on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export PLATFORM = sky130hd
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv $(PROJECT_ROOT)/rtl/black_level.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The slow view (1.60 V, -40 C) lies just beyond the slow end of the range
# (1.62 V, -20 C). No view reaches 1.98 V, so the fast corner takes the kit's
# fastest, 1.95 V at -40 C.
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Repair
export HOLD_SLACK_MARGIN = 0.15
export TNS_END_PERCENT = 100

# Detailed route
export OR_SEED = 7
