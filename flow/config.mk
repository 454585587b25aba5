export DESIGN_NAME = sahwo_bandcal
export DESIGN_NICKNAME = sahwo_bandcal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAHWO_ROOT)/rtl/sahwo_bandcal.sv
export SDC_FILE = $(SAHWO_ROOT)/flow/sahwo_bandcal.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Leaves of the clock tree stay within the Liberty fanout limit of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS = $(SAHWO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SAHWO_ROOT)/flow/fastroute.tcl

# No decap cells among the fillers, which the stock list has.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
