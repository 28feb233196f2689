export PLATFORM          = asap7
export DESIGN_NAME       = sscg_ctrl
export DESIGN_NICKNAME   = sscg_ctrl

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES     = $(filter-out %/dsm_cosim.sv,$(sort $(wildcard $(FLOW_DIR)../rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE          = $(FLOW_DIR)sscg_ctrl.sdc

# SYNTHESIS
# The platform's adder map builds ripple chains of full adders, 1.4 ns too slow for the
# modulator at the slow corner, so ABC maps the adders with the rest of the logic. ABC
# would take the period of the first clock, clk_ref's 4 ns, and is given clk_fb's.
export ADDER_MAP_FILE    =
export ABC_CLOCK_PERIOD_IN_PS = 1500

# CORNERS
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# REPAIR
# Repair aims this far above zero, because the final report's extracted wires come after
# it.
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN  = 40

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY_LB_ADDON = 0.20

export OR_SEED           = 7
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)final_corners.tcl
