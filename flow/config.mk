# stim_ctrl on sky130hd, stock OpenROAD-flow-scripts

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = stim_ctrl
export DESIGN_NICKNAME = stim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/stim_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/stim_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both ends, as signoff times them
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40

# Hold, and removal from the reset synchroniser, get 200 ps of room for the gap
# between the flow's parasitics and the extraction that judges them
export HOLD_SLACK_MARGIN = 0.2

# abc's target in ps: the stock Makefile greps the SDC for it and finds only "$period"
export ABC_CLOCK_PERIOD_IN_PS = 5000000

export OR_SEED = 1
