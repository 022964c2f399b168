# ==========================================================================
# config.mk                ORFS configuration of the trim logic
# ==========================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design -----------------------------------------------------------------

export DESIGN_NAME                      = trim_sar
export DESIGN_NICKNAME                  = trim_sar
export PLATFORM                         = sky130hd

# slang is told the top module, so the co-simulation wrapper in the same file
# is left out.
export VERILOG_FILES                    = $(FLOW_DIR)/../rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND               = slang

# The SDC builds its period from a variable, which ORFS cannot read from it.
export TRIM_CLOCK_PERIOD               ?= 200
export ABC_CLOCK_PERIOD_IN_PS           = $(shell awk 'BEGIN { print $(TRIM_CLOCK_PERIOD) * 1000 }')

# ORFS unsets SDC_FILE before the clock tree stage, so POST_CTS_TCL reads the
# constraints under a name of its own.
export SDC_FILE                         = $(FLOW_DIR)/trim_sar.sdc
export TRIM_SDC_FILE                    = $(FLOW_DIR)/trim_sar.sdc

# ---- Corners ----------------------------------------------------------------

# The kit has no view at the specification's 1.7 V and 1.9 V. The slow corner
# takes the slowest view at the nearest supply below (ss, -40 C, 1.60 V) and
# the fast corner the fastest at the nearest above (ff, -40 C, 1.95 V). The
# cold ff view is faster than the hot one (dfrtp_1 clock-to-q 0.176 against
# 0.188 ns), so hold is repaired and judged there.
export CORNERS                          = slow fast
export SLOW_LIB_FILES                   = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES                   = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan and placement ------------------------------------------------

export CORE_UTILIZATION                 = 30
export PLACE_DENSITY                    = 0.50

# ---- Repair -----------------------------------------------------------------

export HOLD_SLACK_MARGIN                = 0.1
export SETUP_SLACK_MARGIN               = 0.1

# Port budgets count from the built tree, so the repair after the clock tree
# runs in POST_CTS_TCL once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING           = 1
export POST_CTS_TCL                     = $(FLOW_DIR)/post_cts.tcl

# conb_1 next to some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl
