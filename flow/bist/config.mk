# Coorbit self-test controller flow

BIST_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
BIST_ROOT := $(abspath $(BIST_FLOW_DIR)/../..)

export DESIGN_NAME = coorbit_bist
export DESIGN_NICKNAME = bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BIST_ROOT)/rtl/coorbit_bist.sv
export SDC_FILE = $(BIST_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1

# Floorplan
# The power ring needs a core of at least 100 um and 20 um between core and die edge.
# Core edges lie on whole rows and sites and on both track pitches, or the floorplan snaps them inward.
export DIE_AREA = 0 0 140.64 144.9
export CORE_AREA = 20.16 22.68 120.48 124.74

# Clock tree
# Liberty allows a fanout of 8, which also binds the clock buffers. Without buffers inside
# the tree (a longer CTS_BUF_DISTANCE) the root drives all 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Routing
# The platform's tracks miss the cells' grid. Global routing holds back 30% of each layer,
# which leaves the detailed router less to repair.
export MAKE_TRACKS = $(BIST_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BIST_FLOW_DIR)/fastroute.tcl

# Fill cells only, because the decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
