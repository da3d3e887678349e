# melsense SAR logic through the stock OpenROAD flow (ORFS), platform sky130hd.
# Run by benches/flow.py:  make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder>

FLOW_CFG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_CFG_DIR)/..)

export DESIGN_NAME     = sar_logic
export DESIGN_NICKNAME = melsense_sar_logic
export PLATFORM        = sky130hd

# SystemVerilog through yosys-slang (built into this yosys).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SDC_FILE           = $(FLOW_CFG_DIR)/sar_logic.sdc

# Two corners, so that repair sees setup at the slow one and hold at the fast one.
# Slow: ss, 1.60 V, -40 C - the library nearest the project's slow corner
#   (ss, 1.62 V, -20 C), a little slower than it.
# Fast: ff, 1.95 V, 100 C - the library nearest the project's fast corner
#   (ff, 1.98 V, 110 C); there is no 1.98 V or 110 C library.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
# Fast cold: ff, 1.95 V, -40 C, where hold is shortest; timed by benches/flow.py
# after the flow (not a corner of the flow's own repair).
FFCOLD_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns beyond zero, so that the 5 % derate and the
# single-corner sign-off timing keep a positive margin.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 90 flops and 300 gates: a small core, with room for 67 pins on its edge.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# Antenna repair after detailed routing, until the check is clean.
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
