PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export PLATFORM = asap7
export DESIGN_NAME = rxpll_ctrl
export DESIGN_NICKNAME = rxpll_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/rxpll_fb_counter.sv $(PROJECT_ROOT)/rtl/rxpll_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# the flow drops SDC_FILE before the post-CTS hook, which must read the same file
export CONTROLLER_SDC = $(SDC_FILE)

# synthesis maps against the slow library, and every later step times both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# placement effort is cut for CI, and every check of the routed design is kept
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# the detailed router is stopped after five passes (numbered from zero), one more than the block needs,
# because a pass costs up to two CPU minutes here. What is left after the last is counted as violations
export DETAILED_ROUTE_END_ITERATION = 4

# hold is repaired once the tree is built, where the port budgets follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 20
