export PLATFORM        = asap7
export DESIGN_NAME     = obeliq_ctrl
export DESIGN_NICKNAME = obeliq

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# timing corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# the flow would take abc's period from the sdc's first -period, a variable here,
# so abc is given the fastest clock's
export ABC_CLOCK_PERIOD_IN_PS = 327
# the kit's half adders make the dclk counters a ripple chain of 0.47 ns at the
# slow corner, which no resizing brings under the 327 ps period, so abc maps the
# adders as plain logic
export ADDER_MAP_FILE =

# the dclk counters miss 327 ps at the slow corner by about 25 ps with regular
# cells alone, so the repair may swap to low-threshold ones
export ASAP7_USE_VT = RVT LVT

export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

# floorplan
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
