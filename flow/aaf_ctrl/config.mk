# ----------------------------------------------------------------------------
# config.mk            OpenROAD flow settings of aaf_ctrl
# ----------------------------------------------------------------------------

export DESIGN_NAME = aaf_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/aaf_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# ---------------------------------------------------------------- corners
CTRL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
# Two stripes of the stock grid cross a core of this size in each direction.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65

# ---------------------------------------------------------------- placement
export PRE_DETAIL_PLACE_TCL             = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(DESIGN_DIR)/padding.tcl

# ---------------------------------------------------------------- clock tree
# Timing is repaired after the SDC has been read again on the built tree,
# because the port delays then count from the clock's mean arrival. The
# stage has no SDC_FILE, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export CTRL_SDC_FILE          = $(SDC_FILE)
