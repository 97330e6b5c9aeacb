# rx_logic on ASAP7, run by flow/run.sh

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/rx_logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 500

# The word path runs at 2 GHz, which only SLVT cells meet at the slow corner.
# A list of two thresholds crashed the timing-driven placer here, so there is
# one. Adders go to ABC as plain logic, because the kit's full-adder cells
# make ripple chains too slow for the counters.
export ASAP7_USE_VT = SLVT
export ADDER_MAP_FILE =

# synthesis at the slow corner, repair and reports at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and routing
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
export MAX_ROUTING_LAYER = M5

# timing repair
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN = 10

# The stock repair after the tree times the SDC as synthesis read it. We
# source it again once the tree is built, so the clocks are propagated, and
# repair from there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export RX_LOGIC_SDC = $(FLOW_DIR)/rx_logic.sdc

# slack of each corner for benches/flow.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
