export PLATFORM    = asap7
export DESIGN_NAME = mahclk_ctrl

FLOW_ROOT := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_ROOT)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/constraint.sdc
export MAHCLK_SDC         = $(FLOW_ROOT)/constraint.sdc

# synthesis on the slow cells against the faster clock (fbclk)
export CORNER                 = WC
export ABC_CLOCK_PERIOD_IN_PS = 1590

# repair at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# the stock repair after the tree runs before the port delays follow it, so post_cts.tcl repairs instead
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_ROOT)/post_cts.tcl

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
