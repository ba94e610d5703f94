# DESIGN
LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = boxsteer_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(addprefix $(LOGIC_ROOT)/rtl/,input_register.sv thermometer_decoder.sv boxsteer_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_ROOT)/flow/boxsteer_logic.sdc

# The stage scripts unset SDC_FILE before POST_CTS_TCL runs.
export LOGIC_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(LOGIC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl

# FILL
# Only fillers are placed, because decap cells in the fill have broken the kit's rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
