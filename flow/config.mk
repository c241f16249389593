# mdll_ctrl through the stock flow on asap7
export PLATFORM        = asap7
export ASAP7_USE_VT    = LVT
export DESIGN_NAME     = mdll_ctrl
export DESIGN_NICKNAME = mdll_ctrl

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))

# The d_cosim wrapper mdll_cosim stays out
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/mdll_cosim.sv,$(sort $(wildcard $(FLOW_FOLDER)/../rtl/*.sv)))
export SDC_FILE      = $(FLOW_FOLDER)/constraint.sdc

# Corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Hold margin in ps, repaired at both corners
export HOLD_SLACK_MARGIN = 20

# The port budgets count from the built tree, so timing is repaired after CTS by
# post_cts.tcl, which reads the SDC again. The flow unsets SDC_FILE before that
# step, so the path travels as TIMING_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_FOLDER)/post_cts.tcl
export TIMING_SDC             = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50
