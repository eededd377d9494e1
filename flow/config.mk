# KREST logic on asap7
export PLATFORM    = asap7
export DESIGN_NAME = krest_logic
FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_ROOT)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/krest_logic.sdc
export IO_CONSTRAINTS     = $(FLOW_ROOT)/pins.tcl

# corners: synthesis at the slow one, repair at both
export CORNER       = WC
export CORNERS      = WC BC
export WC_LIB_FILES = $(WC_NLDM_LIB_FILES)
export BC_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# margins for the 5 % sign-off derate
export SETUP_SLACK_MARGIN = 100
export HOLD_SLACK_MARGIN  = 30
