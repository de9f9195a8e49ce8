# Sequencer design for the kit's OpenROAD flow

export DESIGN_NAME = lna_sequencer
export DESIGN_NICKNAME = lna_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/lna_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/lna_sequencer.sdc

# timing at both kit corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# The grid's TopMetal straps need about 55 um of core width.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.60
export PRE_PDN_TCL = $(DESIGN_DIR)/pdn_pre.tcl
export POST_PDN_TCL = $(DESIGN_DIR)/pdn_post.tcl

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing grid on the cells' own pitch
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fillers only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
