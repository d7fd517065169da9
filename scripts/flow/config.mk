export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export FLOW_DIR       := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(abspath $(FLOW_DIR)/../../rtl/sequencer.sv)
export SDC_FILE        = $(FLOW_DIR)sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# SLOW AND FAST CORNERS
export KIT_LIB_DIR     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA        = 0 0 60 60
export CORE_AREA       = 5.52 5.44 54.74 54.4
export PLACE_DENSITY   = 0.35

# Port buffers would sit between the line drivers and their loads.
export DONT_BUFFER_PORTS = 1

export PRE_FLOORPLAN_TCL = $(FLOW_DIR)preserve.tcl
export PRE_CTS_TCL       = $(FLOW_DIR)release_clock_gates.tcl
export POST_CTS_TCL      = $(FLOW_DIR)preserve.tcl

# The tree is built on clk alone, ahead of the two clock gates. The gated nets behind them feed the
# delay chain and the control gates, so no buffer may be placed on them.
export CTS_ARGS          = -clk_nets clk
export HOLD_SLACK_MARGIN = 0.1
