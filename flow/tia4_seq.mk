# tia4_seq on sky130hd through the stock flow, run by flow/run.sh tia4_seq
TIA_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tia4_seq
export DESIGN_NICKNAME = tia4_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(TIA_FLOW_DIR)/../rtl/tia4_seq.sv $(TIA_FLOW_DIR)/../rtl/tia_wake_seq.sv
export SDC_FILE = $(TIA_FLOW_DIR)/tia4_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# slow: 1.6 V at 100 C, fast: 1.95 V at -40 C, around the logic rail's 1.6 to 1.95 V and 0 to 70 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# 77 pins and about twice the cells of tia_wake_seq. The core spans three met4 and met5 straps
# and whole rows and sites.
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5.52 5.44 84.64 84.32
export PLACE_DENSITY = 0.5
