export DESIGN_NAME = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SINC3_ROOT)/rtl/sinc3.sv
export SDC_FILE = $(SINC3_ROOT)/flow/sinc3.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65

# a Metal3 pin on the east or west edge can land 0.39 um from the via stack at the end of a rail
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SINC3_ROOT)/flow/post_cts.tcl
export SINC3_SDC = $(SINC3_ROOT)/flow/sinc3.sdc

# the platform's tracks miss the cell grid; these pitches route in a third of the time
export MAKE_TRACKS = $(SINC3_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(SINC3_ROOT)/flow/fastroute.tcl

# fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
