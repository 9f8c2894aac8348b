FLOW_DIR = $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# DESIGN
# sequencer or fd_sequencer, set by run.sh. Both tops share the core in sequencer.sv.
FLOW_DESIGN ?= sequencer
export DESIGN_NAME = $(FLOW_DESIGN)
export DESIGN_NICKNAME = $(FLOW_DESIGN)
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
ifeq ($(FLOW_DESIGN),fd_sequencer)
export VERILOG_FILES += $(abspath $(FLOW_DIR)/../rtl/fd_sequencer.sv)
endif
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# The post-CTS hook loses SDC_FILE, so it reads the constraints under this name.
export SEQUENCER_SDC = $(FLOW_DIR)/sequencer.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree as well, so leaf clusters hold 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
