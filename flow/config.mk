export DESIGN_NAME = kea_hold_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(KEA_HOLD_ROOT)/rtl/kea_hold_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KEA_HOLD_ROOT)/flow/constraint.sdc

# FLOORPLAN
# The die is large enough for two straps of each upper power layer.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# The SDC is read again once the clock tree is built, so ports are timed against the real tree.
# SDC_FILE is gone by then, so its path is passed under a name of its own.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KEA_HOLD_ROOT)/flow/post_cts.tcl
export KEA_HOLD_SDC = $(SDC_FILE)

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(KEA_HOLD_ROOT)/flow/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(KEA_HOLD_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(KEA_HOLD_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(KEA_HOLD_ROOT)/flow/tie_padding.tcl

export NUM_CORES = 2
