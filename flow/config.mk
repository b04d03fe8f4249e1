# Stock ORFS flow of the select logic on ihp-sg13g2; flow/run.sh sets PROJECT_ROOT
export DESIGN_NAME     = select_control
export DESIGN_NICKNAME = select_control
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/select_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# timing at both Liberty corners, repaired with some hold margin
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's power ring sits 4.5 to 16.5 um outside the core, so the core starts 20 um in;
# the sites and rows snap it to 104.6 um by 102.1 um.
export DIE_AREA      = 0 0 145 145
export CORE_AREA     = 20 20 125 125
export PLACE_DENSITY = 0.4

# clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter global routing adjustment, to route faster
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
