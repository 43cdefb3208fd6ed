# thetalin_serial on sky130hd

export DESIGN_NAME = thetalin_serial
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/thetalin_serial.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Two threads only, because the build machine is shared
export NUM_CORES = 2
