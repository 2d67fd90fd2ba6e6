export DESIGN_NAME = lismon_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(LISMON_ROOT)/rtl/lismon_seq.sv
export SDC_FILE      = $(LISMON_ROOT)/flow/lismon_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# both Liberty corners are repaired and reported
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export POST_PDN_TCL = $(LISMON_ROOT)/flow/connect_clock_gate.tcl
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(LISMON_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LISMON_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1

# Every cell leaks into the sleep current. The outputs drive the receiver's switches next to the
# sequencer and the inputs come from buffers of the chip's logic, so the ports get no buffers.
export DONT_BUFFER_PORTS = 1

# Decap cells sit on vddd and would add their gate leakage to the sleep current.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The flow's make lvs fails as installed, so LVS is left out here.
