FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sinc3.sv
export SDC_FILE = $(FLOW_DIR)sinc3.sdc

# yosys leaves adders as ripple chains when abc maps them
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair and report against both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES := $(shell nproc)
export TMPDIR = /tmp
