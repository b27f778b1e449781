export DESIGN_NAME = trsw_ctrl
export PLATFORM = ihp-sg13g2

# make runs inside the flow's own folder, so every path is absolute
project_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(project_dir)/rtl/trsw_ctrl.sv
export SDC_FILE = $(project_dir)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow is 1.08 V 125 C and fast 1.32 V -40 C, the platform's SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# A core sized by utilisation is too small for the TopMetal power grid of so few cells.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.3

# the delay chains must leave the flow as they were written
export PRE_FLOORPLAN_TCL = $(project_dir)/flow/preserve.tcl
export POST_PDN_TCL = $(project_dir)/flow/supply.tcl

# no decap cells, which would put supply capacitance in the layout that the netlist leaves out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
