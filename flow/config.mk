# ----------------------------------------------------------------------
# config.mk   stock flow settings of the test register
# ----------------------------------------------------------------------

export DESIGN_NAME        = mural_test_register
export DESIGN_NICKNAME    = mural_test_register
export PLATFORM           = sky130hd

export MURAL_ROOT        := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES      = $(MURAL_ROOT)/rtl/mural_test_register.sv
export SDC_FILE           = $(MURAL_ROOT)/flow/mural_test_register.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# Both views reach past 0 C to 85 C, and the slow one lies below 1.62 V. The kit
# has no fast view above 1.95 V, so the macro's 1.98 V is a little faster than
# the fast corner, well inside the 5 % early derate of the SDC.
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Pins go on the top and bottom edges in met2. On the right edge two met3 pins
# of one placement sat too close to VDD shapes, and the router never cleared them.
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:* -min_distance 2

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

# A run that has not converged by then reports its violations, so that the
# bench stays short.
export DETAILED_ROUTE_END_ITERATION = 20

# ----------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------

# Repair after the tree runs in post_cts.tcl, so that it sees the SDC again with
# propagated clocks. The flow drops SDC_FILE before that step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MURAL_ROOT)/flow/post_cts.tcl
export MURAL_SDC              = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
