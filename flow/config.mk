# Readout slice, sky130hd

SLICE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = gerstrip_slice
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(SLICE_FLOW)/../rtl/gerstrip_slice.sv)
export SDC_FILE = $(SLICE_FLOW)/gerstrip_slice.sdc

# The flow unsets SDC_FILE before CTS, so the post-CTS hook reads the constraints from this name
export SLICE_SDC_FILE = $(SDC_FILE)

# Die at the channel pitch
export DIE_AREA = 0 0 100 80
export CORE_AREA = 5.52 5.44 94.3 73.44
export PLACE_DENSITY = 0.55
export IO_CONSTRAINTS = $(SLICE_FLOW)/pins.tcl

# Plain port buffers, since the default pick is a delay buffer
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Own supplies
export PDN_TCL = $(SLICE_FLOW)/pdn.tcl
export PWR_NETS_VOLTAGES = vccd 1.8
export GND_NETS_VOLTAGES = vssd 0.0

# Slow and fast libraries
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SLICE_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(SLICE_FLOW)/corner_slack.tcl

# Synthesis
export ABC_CLOCK_PERIOD_IN_PS = 10000
