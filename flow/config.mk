export DESIGN_NAME = select
export DESIGN_NICKNAME = select
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SELECT_ROOT)/rtl/select.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SELECT_ROOT)/flow/select.sdc
export SELECT_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export IO_CONSTRAINTS = $(SELECT_ROOT)/flow/pins.tcl
export MAKE_TRACKS = $(SELECT_ROOT)/flow/make_tracks.tcl

# PORTS
# Every output leaves straight from its register, so the port buffers only added delay and
# power (0.09 mW and 90 ps of the sel window in a trial run).
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# Liberty allows a fanout of 8, and the tree must keep to it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SELECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ROUTING
export FASTROUTE_TCL = $(SELECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
