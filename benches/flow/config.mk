# lamcaldac controller on sky130hd

export DESIGN_NAME = lamcaldac_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/lamcaldac_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/lamcaldac_ctrl.sdc

# The default Verilog front end rejects the controller's SystemVerilog
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40

# Slow and fast corners from the PDK
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_100C_1v95.lib

# A margin of 0.1 ns left the routed hold slack at 0.07 ns, so repair
# hold with more
export HOLD_SLACK_MARGIN = 0.3

# Repair timing in post_cts.tcl, after the constraints are read again with
# the tree built. The stage drops SDC_FILE, so the path goes under a name of
# its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export CONTROLLER_SDC = $(DESIGN_DIR)/lamcaldac_ctrl.sdc

# Pad conb_1 before every legalisation
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl
