# adc_ctrl in the stock ORFS flow

ADC_CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ADC_CTRL_ROOT := $(abspath $(ADC_CTRL_FLOW)/../..)
ADC_CTRL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = adc_ctrl
export DESIGN_NICKNAME = adc_ctrl
export PLATFORM = ihp-sg13g2

# Read the SystemVerilog with the slang front end built into yosys
export VERILOG_FILES = $(ADC_CTRL_ROOT)/rtl/adc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ADC_CTRL_FLOW)/constraint.sdc

# Time and repair the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ADC_CTRL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(ADC_CTRL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(ADC_CTRL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Repair hold with 0.1 ns to spare, because the final extraction moves the
# short paths after the last repair.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(ADC_CTRL_FLOW)/make_tracks.tcl

# Keep the clock tree within the fanout of 8 in the Liberty
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route
export FASTROUTE_TCL = $(ADC_CTRL_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Write the timing of each corner
export POST_FINAL_REPORT_TCL = $(ADC_CTRL_FLOW)/corner_report.tcl
