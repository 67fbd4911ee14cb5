export DESIGN_NAME = dalpwm_logic
export PLATFORM = sky130hd

export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dalpwm_logic.sv \
                       $(PROJECT_DIR)/rtl/edge_path.sv \
                       $(PROJECT_DIR)/rtl/dalpwm_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# edge path kept as written
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/dont_touch.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/power_connect.tcl
export POST_PDN_TCL = $(FLOW_DIR)/dont_touch.tcl
export POST_TAPCELL_TCL = $(FLOW_DIR)/place_edge.tcl
export PRE_IO_PLACEMENT_TCL = $(FLOW_DIR)/pins.tcl

export NUM_CORES ?= 2

# Delay cells time the edge path only. Left to the flow, they turned up in the
# buffer tree of armed and made the counter resets lift after the first tap edge.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 \
    sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
    sky130_fd_sc_hd__dlymetal6s2s_1 sky130_fd_sc_hd__dlymetal6s4s_1 sky130_fd_sc_hd__dlymetal6s6s_1

# The tap and CLKIN nets carry edge_path pins and stay as written, and every
# counter takes its clock straight from an edge_path buffer, so the tree
# builder gets only the control's own copy of CLKIN.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {clkin_control}
