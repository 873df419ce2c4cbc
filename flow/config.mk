FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trimcal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trimcal.sv
export SDC_FILE = $(FLOW_DIR)/trimcal.sdc
export SYNTH_HDL_FRONTEND = slang

# with CORE_UTILIZATION alone the die is too narrow for the met5 straps (PDN-0185)
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90

# repair at both sign-off corners, not at the platform's tt alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the flow shares the machine with the simulations
export NUM_CORES ?= 4
