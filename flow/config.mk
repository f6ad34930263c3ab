# ligain_ctrl on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ligain_ctrl
export DESIGN_NICKNAME = ligain_ctrl
export PLATFORM = sky130hd

# Source and constraints
export VERILOG_FILES = $(PROJECT_DIR)/rtl/ligain_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/ligain_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The slow view sits at the corner's -40 C and 20 mV below its 1.62 V, so every arc is at least
# as slow as at the corner itself, which makes it the pessimistic view for setup. The kit has no
# 1.98 V or 125 C fast view. At 1.95 V the flip-flops and buffers are faster at -40 C than at
# 100 C, so the cold view is the pessimistic one for hold, and the early derate covers the 30 mV.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hot views, timed on the routed block only
# Some arcs (an inverter's fall, a flip-flop's clock to falling Q) are slower at 100 C than at
# -40 C in both processes, so neither cold view bounds them. The kit's hottest views are at 100 C,
# so nothing between 100 and 125 C is timed and the 5% derates stand in for it.
export STA_CORNERS = slow slow_hot fast fast_hot
export SLOW_HOT_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_HOT_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 6.9 8.16 63.02 62.56
export PLACE_DENSITY = 0.55

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree against the SDC read afresh, with its clock propagated.
# SDC_FILE is unset in the CTS step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LIGAIN_SDC = $(SDC_FILE)

# Repeatable runs beside the simulations
export NUM_CORES = 2
export OR_SEED = 7
