export DESIGN_NAME = dulcet_ctrl
export DESIGN_NICKNAME = dulcet_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
# ORFS's slang frontend defines SYNTHESIS and finds the clock-gating cell and the OR gate in the Liberty that it
# has read, so the black-box declarations that the project's own synthesis reads are left out.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/dulcet_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/dulcet_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
# The slow and fast ends of signoff's sky130hd corners, which bound the macro's supply and temperature range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

export NUM_CORES = 2
