FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = slicer_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/slicer_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/slicer_ctrl.sdc
export SLICER_SDC := $(FLOW_DIR)/slicer_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# at 35 one Metal3 spacing violation between VDD and code[7] took detailed routing 26 iterations
# (475 s of CPU, 2026-12-26); at 30 it routes clean at the third
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair at both Liberty corners, and hold with room for a D that comes earlier than the window
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# timing is repaired once the output budgets follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# synthesis maps against the slow Liberty, where the period binds, with room for the derate and wires
export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 850

# the resizer aims past zero, since the routed wires take some of what it wins at placement
export SETUP_SLACK_MARGIN = 0.02
