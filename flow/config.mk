# tousca_sar on sky130hd through the stock OpenROAD flow
export DESIGN_NAME = tousca_sar
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(PROJECT_ROOT)/logic/tousca_sar.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# results stay out of the source tree
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

# Yosys's abc hangs when TMPDIR is long and TERM is unset or dumb, as TERM
# can be under a bench, so it gets a short one.
export TMPDIR = /tmp

export NUM_CORES ?= $(shell nproc)
export OR_SEED = 1

# corners
export PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
