# testcount on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = testcount
export DESIGN_NICKNAME = testcount
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/testcount.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The Makefile copies the SDC's period unscaled, so ABC gets it in picoseconds here
export ABC_CLOCK_PERIOD_IN_PS = 100000

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Repair at both corners, since the platform holds only the typical Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
