export DESIGN_NAME = novrix_sequencer
export DESIGN_NICKNAME = novrix_sequencer
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/novrix_sequencer.sv
export SDC_FILE = $(FLOW_SOURCE)/novrix_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# The platform's power ring needs a core of about 100 um, so the die is far
# larger than the sequencer's few hundred cells need.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.35

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Decap cells break the kit's rule M1.b, so the gaps take plain fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
