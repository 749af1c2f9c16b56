# Conversion control on the stock flow

export DESIGN_NAME = spotvolt_ctrl
export DESIGN_NICKNAME = spotvolt_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SPOTVOLT_ROOT)/rtl/spotvolt_ctrl.sv $(SPOTVOLT_ROOT)/rtl/spotvolt_ripple.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SPOTVOLT_ROOT)/flow/constraint.sdc

# Repair both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SPOTVOLT_ROOT)/flow/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves are clustered by
# eight at most and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree with the committed constraints
# The flow unsets SDC_FILE by then, so the hook reads the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SPOTVOLT_ROOT)/flow/post_cts.tcl
export SPOTVOLT_SDC = $(SPOTVOLT_ROOT)/flow/constraint.sdc

# Routing
export FASTROUTE_TCL = $(SPOTVOLT_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
