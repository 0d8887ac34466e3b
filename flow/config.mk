# trim_search through the stock OpenROAD flow on sky130hd

export DESIGN_NAME = trim_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# timing corners
# At 1.6 V the cold ss library is a few percent slower than the hot one,
# so it sets the slow corner.
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# RC rules for the flow bench's own timing, max at slow and min at fast
SKY130_RC_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
SLOW_RC_RULES = $(SKY130_RC_DIR)/rules.openrcx.sky130A.max.calibre
FAST_RC_RULES = $(SKY130_RC_DIR)/rules.openrcx.sky130A.min.calibre

# floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY = 0.5

# tie cells and npc.2
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/tie_padding.tcl

export OR_SEED = 7
