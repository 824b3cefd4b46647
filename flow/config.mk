# cedwake qualifier flow settings

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
sky130hd_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Name the design and its sources
export DESIGN_NAME = cedwake_qual
export PLATFORM = sky130hd
export VERILOG_FILES = $(flow_dir)/../rtl/cedwake_qual.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(sky130hd_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(sky130hd_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# Build the tree from small buffers, because the clock is slow and every buffer leaks
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Buffer the ports with buf_1, because the stock choice is a delay buffer that leaks more
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1
