export DESIGN_NAME = gain_lut
export DESIGN_NICKNAME = gain_lut
export PLATFORM = sky130hd

gain_lut_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(gain_lut_dir)/../../rtl/gain_lut.sv)
export SDC_FILE = $(gain_lut_dir)/constraint.sdc

# the kit's slow and fast Liberty enclose 1.71 to 1.89 V and -40 to 85 C
kit_lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SYNTH_ARGS = -noabc
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# per-corner slack for the flow bench, written after the final extraction
export POST_FINAL_REPORT_TCL = $(gain_lut_dir)/corners.tcl
