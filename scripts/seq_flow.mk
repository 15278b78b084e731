# Sequencer through the stock flow on ihp-sg13g2; SEQ_ROOT is the project root

export DESIGN_NAME = rumzo_sequencer
export DESIGN_NICKNAME = rumzo_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQ_ROOT)/scripts/seq_constraints.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D RUMZO_CELLS

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# Both library corners repaired in one run
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.03

# Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and no decap cells in the fill
export MAKE_TRACKS = $(SEQ_ROOT)/scripts/seq_flow_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/scripts/seq_flow_route.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
