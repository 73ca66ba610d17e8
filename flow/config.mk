AFE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = afe_ctrl
export PLATFORM      = sky130hd
export VERILOG_FILES = $(abspath $(AFE_FLOW)/../rtl/afe_ctrl.sv)
export SDC_FILE      = $(AFE_FLOW)/afe_ctrl.sdc

# 16 cells of logic, 34 with port and clock buffers: a fixed 70 um die, core inset 10 um for the pins
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60

# the stock flow repairs one corner unless given two: the kit's slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# ns above zero, so that the fast corner keeps some hold slack after routing
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree is run in POST_CTS_TCL, with the SDC read again once the tree is built;
# SDC_FILE is unset by then, so the path goes under a name of our own
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AFE_FLOW)/post_cts.tcl
export AFE_CTRL_SDC = $(AFE_FLOW)/afe_ctrl.sdc
