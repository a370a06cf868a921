export DESIGN_NAME = lna_ctrl
export PLATFORM = sky130hd

# the project root, taken from this file's own path because the flow runs from its own folder
LNA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(LNA_ROOT)/rtl/lna_ctrl.sv
export SDC_FILE = $(LNA_ROOT)/flow/lna_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
LNA_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LNA_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LNA_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
