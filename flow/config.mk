# Oxwake calibration FSM on sky130hd

OXWAKE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT    ?= /opt/pdk
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = oxwake_fsm
export PLATFORM    = sky130hd

# The library's gating cell replaces the behavioural latch and AND
export VERILOG_FILES = $(OXWAKE_ROOT)/flow/oxwake_clock_gate.v $(OXWAKE_ROOT)/rtl/oxwake_fsm.sv
export SDC_FILE      = $(OXWAKE_ROOT)/flow/oxwake.sdc
export OXWAKE_SDC    = $(SDC_FILE)

# Repair at both timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Build the tree from mid-size buffers, which drive the 61 registers at 1 MHz with no need for
# the 16x buffers that the tree builder picks by itself
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# Repair hold with room for the sign-off derate
export HOLD_SLACK_MARGIN = 0.2

# Port budgets count from the tree's mean arrival, so the hook reads the SDC again once the
# tree is built and repairs timing after that
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OXWAKE_ROOT)/flow/post_cts.tcl

export NUM_CORES = 2
