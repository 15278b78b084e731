# Sequencer through the stock flow on ihp-sg13g2; SEQ_ROOT is the project root

export DESIGN_NAME = rumzo_sequencer
export DESIGN_NICKNAME = rumzo_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQ_ROOT)/flow/seq_constraints.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D RUMZO_CELLS

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# Both library corners repaired in one run
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.03

# Hand-placed clock drivers and delay cells stay
export PRE_FLOORPLAN_TCL = $(SEQ_ROOT)/flow/seq_flow_keep.tcl

# CLK feeds only the two clock gates. CTS puts buffers on it, which the
# script after CTS removes before it repairs timing.
export CTS_ARGS = -clk_nets clk -root_buf sg13g2_buf_16 -buf_list sg13g2_buf_16
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/seq_flow_clock.tcl

# The outputs go straight from their flops to the pins
export DONT_BUFFER_PORTS = 1
