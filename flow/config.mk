# Cobtrel sequencer in the stock flow

export DESIGN_NAME = xo_seq
export DESIGN_NICKNAME = xo_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/xo_seq.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/xo_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The platform's core ring and TopMetal stripes need about 18 um round the
# rows, so the die is far larger than the few dozen cells.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 22.5 22.5 87.5 87.5
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
