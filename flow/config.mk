# ------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings for sar_ctrl
# ------------------------------------------------------------------------------

VIRTRIM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
VIRTRIM_RTL  := $(abspath $(VIRTRIM_FLOW)/../rtl)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = sar_ctrl
export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang

# RTL, package first
export VERILOG_FILES = $(wildcard $(VIRTRIM_RTL)/cal_solve_pkg.sv) \
                       $(wildcard $(VIRTRIM_RTL)/cal_engine.sv) \
                       $(VIRTRIM_RTL)/sar_ctrl.sv

export SDC_FILE    = $(VIRTRIM_FLOW)/constraint.sdc
export VIRTRIM_SDC = $(VIRTRIM_FLOW)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN = 0.2

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export MAKE_TRACKS      = $(VIRTRIM_FLOW)/tracks.tcl

# Spreading the cells and keeping them one site apart roughly halves the CPU
# time of pin access and detailed routing, which dominate the flow.
export PLACE_DENSITY                      = 0.40
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 applies to the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired in post_cts.tcl, after the SDC has been read again
# against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(VIRTRIM_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
export FASTROUTE_TCL = $(VIRTRIM_FLOW)/fastroute.tcl

export NUM_CORES ?= 2
