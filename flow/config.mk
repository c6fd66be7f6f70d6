# gmc_cal on sky130hd

PROJECT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gmc_cal
export PLATFORM = sky130hd
export WORK_HOME = $(PROJECT_ROOT)/build/flow
export NUM_CORES ?= 2

# Design
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/gmc_cal_mean.sv $(PROJECT_ROOT)/rtl/gmc_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc

# ORFS would take the SDC's period in ns as ABC's period in ps, so it is given here in ps.
# At 10 MHz the mapping can go for area.
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA = 1

# Corners
export CORNERS = slow fast
# At 1.6 V the cold slow library is slower than the hot one, and the cold fast one is the
# faster, so both corners sit at -40 C.
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# Port budgets are measured from the built tree, so timing is repaired once the SDC has been
# read again after CTS. ORFS unsets SDC_FILE by then, hence the project's own name for it.
export SKIP_CTS_REPAIR_TIMING = 1
export PROJECT_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(PROJECT_FLOW)/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_FLOW)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(PROJECT_FLOW)/padding.tcl
export PRE_CTS_TCL = $(PROJECT_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_FLOW)/padding.tcl
