flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
lib_dir = $(FLOW_HOME)/platforms/ihp-sg13g2/lib

export DESIGN_NAME = odira_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/odira_seq.sv
export SDC_FILE = $(flow_dir)/odira_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(lib_dir)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the platform's tracks are off the cells' grid, which slows detailed routing
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# clock tree, held to the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells: the fill is placed after detailed routing, and their Metal1
# inside the row would short wires already routed there
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
