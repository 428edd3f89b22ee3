export DESIGN_NAME = dabra_ctrl
export PLATFORM = ihp-sg13g2

# one thread keeps the CPU time near the wall time on a shared machine
export NUM_CORES = 1

export VERILOG_FILES = $(DABRA_ROOT)/rtl/dabra_ctrl.sv
export SDC_FILE = $(DABRA_ROOT)/flow/dabra_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners, whose Liberty files are set on the command line
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# the platform's power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 180 180
export CORE_AREA = 20 20 160 160
export PLACE_DENSITY = 0.6

# clock tree
# the kit's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(DABRA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DABRA_ROOT)/flow/fastroute.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
