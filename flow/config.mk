# rref_decoder on sky130hd through the stock ORFS flow
# Read by make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk from the project's root (flow/flow.py).

export DESIGN_NAME     = rref_decoder
export DESIGN_NICKNAME = rref_decoder
export PLATFORM        = sky130hd

BULRAIL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# read the SystemVerilog with the slang frontend built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(BULRAIL_ROOT)/rtl/rref_decoder.sv
export SDC_FILE      = $(BULRAIL_ROOT)/flow/rref_decoder.sdc

# repair and report at both ends of the kit: ss 100 C 1.60 V and ff -40 C 1.95 V, the corners signoff uses for sky130hd
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# size the die for the 54 pins and two met4/met5 stripes of the stock grid rather than for the cells, which fill
# about 40 % of the core
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# repair setup and hold to 50 ps past zero, so that a small change of extraction leaves both positive
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# stop at the first failing step, and leave no results of a failed one to be read
export GENERATE_ARTIFACTS_ON_FAILURE = 0
