# SUCRE sequencers on the stock ORFS flow, sky130hd, one design a run (flow/run.sh sets it)
SUCRE_DESIGN ?= sucre_seq
export DESIGN_NAME = $(SUCRE_DESIGN)
export PLATFORM = sky130hd

SUCRE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(SUCRE_ROOT)/rtl/$(DESIGN_NAME).sv
export SDC_FILE = $(SUCRE_ROOT)/flow/sucre_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow would take the period out of the SDC as picoseconds, and ours is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# corners
# The kit has no 1.62 V or 1.98 V views: ss at 1.60 V, 100 C and ff at 1.95 V, -40 C bracket
# the 1.62 to 1.98 V logic supply of the switch's own corners.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
