export DESIGN_NAME = dibtank_cal
export PLATFORM = sky130hd

DESIGN_DIR := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES = $(DESIGN_DIR)dibtank_cal.sv
export SDC_FILE = $(DESIGN_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY CORNERS
# The logic runs from vaon, 1.71 to 1.89 V. The nearest corners are the stock slow file
# ss_100C_1v60 and the stock fast file ff_n40C_1v95, which lie just outside that range on either side.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40

# TIMING REPAIR
# The counter's clear reaches the count's readers through the counter's reset pins, so every stage
# times through preset and clear arcs. Repair after the tree is built runs in post_cts.tcl, which
# reads the constraints again with the ripple clocks in them. SDC_FILE is unset by then, so the
# path goes as CAL_SDC.
export PLATFORM_TCL = $(DESIGN_DIR)clear_arcs.tcl
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export CAL_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(DESIGN_DIR)post_cts.tcl

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)tie_padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)tie_padding.tcl

# ROUTING
export OR_SEED = 1
