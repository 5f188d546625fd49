# Wake-up sequencer on ihp-sg13g2, for the stock OpenROAD flow

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = umara_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/umara_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The stock power grid's TopMetal stripes need a core of about 60 um or more.
export DIE_AREA = 0 0 130 130
export CORE_AREA = 20 20 110 110
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Liberty's fanout limit of 8 binds the clock tree as well as the data nets.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 30

# The decap cells are left out of the fill to keep the final layout clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
