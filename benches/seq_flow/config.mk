# seq through the stock flow on ihp-sg13g2

export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE = $(SEQ_ROOT)/benches/seq_flow/constraint.sdc

# Floorplan: 27 cells in a 50 um square core inside the ring
export DIE_AREA = 0 0 85.12 86.94
export CORE_AREA = 17.28 17.01 67.2 68.04
export PLACE_DENSITY = 0.5

# Repair at the slow and fast corners, not the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid, for a faster route
export MAKE_TRACKS = $(SEQ_ROOT)/benches/seq_flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/benches/seq_flow/fastroute.tcl

# Decap cells break the route, so fill with filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Own grid on Metal4 and Metal5
export PDN_TCL = $(SEQ_ROOT)/benches/seq_flow/pdn.tcl
