# March C- controller, stock ORFS flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = sky130hd
export DESIGN_NAME = march_bist
export WORK_HOME ?= $(PROJECT_DIR)/build/flow
export NUM_CORES := $(shell nproc)

# design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/march_bist.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ORFS reads the period's number from the SDC as picoseconds, where ours is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# hold repair
export HOLD_SLACK_MARGIN = 0.1

# The port budgets count from the built tree, so the SDC is read again after
# CTS, before repair. ORFS erases SDC_FILE after synthesis; FLEST_SDC keeps the path.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export FLEST_SDC = $(SDC_FILE)
