# ORFS configuration of the segment counter on sky130hd:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
# flow/run.sh runs it and measures the result at the slow and the fast corner.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = seg_counter
export DESIGN_NICKNAME = seg_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/seg_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset once the tree is built: post_cts.tcl reads it under this name
export COUNTER_SDC = $(FLOW_DIR)/constraint.sdc

# the run's outputs stay under build/ unless the caller names another folder
export WORK_HOME ?= $(PROJECT_DIR)/build/flow
export NUM_CORES = 2

# slow and fast corner, repaired together; they are the project's ss_cold
# (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C) at the nearest views of the kit
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
# repair hold past zero, so the 5 % derate of the measurement still leaves it positive
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# the instantiated kit cells (D path, delay cells, drivers) are dont-touch from the floorplan on
# (global_connect skips dont-touch cells: they are released around the power grid step)
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/unkeep.tcl
export POST_PDN_TCL = $(FLOW_DIR)/keep.tcl

# timing repair after the tree, with the SDC read again once the clock is propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# about 75 cells: a small core at a modest density, so that routing has room
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# one site of padding at each cell in detailed placement; it also keeps a conb_1, should synthesis
# place one, off its neighbours (npc.2, in the sign-off tool's closing notes for sky130hd)
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
