export DESIGN_NAME = trim_sar
export PLATFORM = sky130hd
export NUM_CORES = 2

FLOW_DIR := $(dir $(realpath $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)../rtl/trim_sar.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# CORNERS
PDK_ROOT ?= /opt/pdk
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Without a buffer cell of its own the flow buffers every port with a delay cell.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
