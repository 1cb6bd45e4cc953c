# tia_wake_seq on sky130hd through the stock flow, run by flow/run.sh
TIA_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tia_wake_seq
export DESIGN_NICKNAME = tia_wake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(TIA_FLOW_DIR)/../rtl/tia_wake_seq.sv
export SDC_FILE = $(TIA_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow: 1.6 V at 100 C, fast: 1.95 V at -40 C, around the logic rail's 1.6 to 1.95 V and 0 to 70 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The power grid's met4 and met5 straps repeat every 27 um, so the core spans two of each.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.5
