export KOSTEP_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = kostep_cal
export DESIGN_NICKNAME = kostep_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KOSTEP_FLOW)/../rtl/kostep_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KOSTEP_FLOW)/kostep_cal.sdc
export KOSTEP_SDC = $(KOSTEP_FLOW)/kostep_cal.sdc

# both corners repaired, hold with some margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# the library's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# timing repaired after the tree against port delays from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KOSTEP_FLOW)/post_cts.tcl

# tracks on the cells' grid, which routes in a third of the time
export MAKE_TRACKS = $(KOSTEP_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(KOSTEP_FLOW)/fastroute.tcl

# decap cells left out of the fill, which then stays clean under detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(KOSTEP_FLOW)/corners.tcl
