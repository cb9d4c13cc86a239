# ------------------------------------------------------------------------------
# config.mk  stock-flow settings of agc_ctrl on sky130hd
# ------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = agc_ctrl
export DESIGN_NICKNAME = agc_ctrl
export PLATFORM        = sky130hd

# The RTL is SystemVerilog (int parameters, casts), read by yosys's built-in
# slang front end.
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/agc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# timing corners of every step and repair
# Synthesis still maps with the platform's typical Liberty.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flags' paths are repaired to half a nanosecond beyond the macro's edge.
export SETUP_SLACK_MARGIN = 0.5

# At 0.1 ns the flow stopped at 0.096 ns, just short of its own margin.
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 40

# No conb_1 ends up in the block, so it needs no padding against npc.2.
