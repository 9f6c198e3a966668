CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)
CTRL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = okaphase_ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

# Start from the committed mapping, so the flow places the cells that spice/ctrl.spice simulates
export VERILOG_FILES = $(CTRL_ROOT)/rtl/okaphase_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(CTRL_ROOT)/rtl
export SYNTH_NETLIST_FILES = $(CTRL_ROOT)/rtl/gen/okaphase_ctrl_mapped.v
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc

# Slow is the nearest kit Liberty to ss, 1.62 V, 85 C and fast to ff, 1.98 V, -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 74 cells (503 um2 of Liberty area, 9 latches) since the gain control's add and clamp: the core is
# 107 sites by 18 rows, about 20 % utilised
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# The outputs drive the switch drivers directly and the inputs come from the host
export DONT_BUFFER_PORTS = 1

# Timing-driven placement starts with remove_buffers, which would drop the buffer that keeps
# SW2_N[7] and SW1_N[10] on separate nets
export GPL_TIMING_DRIVEN = 0

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export OR_SEED = 1
