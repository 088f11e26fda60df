project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(project)/rtl/cal_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(project)/flow/cal_search.sdc

# the period leaves every path slack, so synthesis maps for area
export ABC_AREA = 1

# floorplan, with the core's corners on the site grid (0.46 by 2.72 um)
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# slack of each corner for flow/run.tcl
export POST_FINAL_REPORT_TCL = $(project)/flow/corners.tcl
