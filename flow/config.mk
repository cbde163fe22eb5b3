export DESIGN_NAME = trim_seq
export DESIGN_NICKNAME = trim_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/trim_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/trim_seq.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the power ring needs a core of about 100 um
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(SEQ_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
