# ==============================================================================
# config.mk  Stock-flow settings of cal_sar on sky130hd
# ==============================================================================
export FLOW_FOLDER    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_FOLDER := $(abspath $(FLOW_FOLDER)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = cal_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_FOLDER)/rtl/cal_sar.sv
export SDC_FILE           = $(FLOW_FOLDER)/constraint.sdc

# The flow places the netlist of make logic, the one that the whole-circuit
# testbenches simulate. Its own synthesis is skipped, because its repeated
# ABC runs in one Yosys process hung on a pipe in a CI run.
export SYNTH_NETLIST_FILES = $(PROJECT_FOLDER)/build/logic/cal_sar.v

# SDC_FILE is erased after synthesis, so the hooks take the SDC under this name
export CAL_SAR_SDC = $(FLOW_FOLDER)/constraint.sdc

# ------------------------------------------------------------------------------
# Library corners
# ------------------------------------------------------------------------------
LIBRARY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The kit has no 1.98 V view, so the fast corner stops at 1.95 V
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBRARY_FOLDER)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_FOLDER)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Two met4 straps of the stock grid fall inside this core
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.40 65.28

export PLACE_DENSITY = 0.55

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# The tree's own repair runs once the SDC is read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_FOLDER)/post_cts.tcl

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/corner_slack.tcl
