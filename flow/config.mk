export FLOW_SOURCE_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE_DIR)/../rtl/sar_logic.sv
export SDC_FILE = $(FLOW_SOURCE_DIR)/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells left out of the fill
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# routing grid
export MAKE_TRACKS = $(FLOW_SOURCE_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE_DIR)/fastroute.tcl
