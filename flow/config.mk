# ==============================================================================
# config.mk             OpenROAD flow settings for the calibration logic
# ==============================================================================

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = aldra_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(addprefix $(PROJECT_DIR)/rtl/, \
                              aldra_sync.sv aldra_fb_count.sv aldra_regs.sv aldra_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/aldra_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's ripple adders are too slow for the slow corner at 10 ns
export ADDER_MAP_FILE :=

# At the slow corner the tall stacks, muxes and majority gates are the slowest
# cells of a path, so synthesis and repair build from smaller gates instead
SLOW_CELLS ?= or3* or4* nor3* nor4* and4* nand4* *2111* o41* a41* o311* a311* \
              mux2* maj3*
export DONT_USE_CELLS += $(addprefix sky130_fd_sc_hd__,$(SLOW_CELLS))

# Every output stays under build/
export WORK_HOME ?= $(PROJECT_DIR)/build/flow
export NUM_CORES ?= 2

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Slow and fast Liberty as signoff times them, repaired in one session
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40

# conb_1 needs a free site each side, or npc.2 breaks beside some cells
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# Port budgets count from the built tree, so the SDC is read again after CTS
# and the repair runs there instead of in the stock CTS step
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export ALDRA_SDC              = $(SDC_FILE)

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

# The kit's met4 power stripe can fall at the right edge of the core, where the
# via stacks down to the met1 rails put met3 beside the met3 pins of the side
# edges, which the router cannot clear; pins go on the top and bottom edges
# (met2) alone, which hold the 60-odd ports with room to spare
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
