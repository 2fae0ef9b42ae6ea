export DESIGN_NAME = thirlo_logic
export PLATFORM = ihp-sg13g2

FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
# the run script may name another copy of the logic
LOGIC_RTL ?= $(abspath $(FLOW_SOURCES)/../rtl/thirlo_logic.sv)
export VERILOG_FILES = $(LOGIC_RTL)
export SDC_FILE = $(FLOW_SOURCES)/thirlo_logic.sdc
export SYNTH_HDL_FRONTEND = slang
# the period is some fifteen times the longest path
export ABC_AREA = 1

# both corners repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# spread cells so that pin access and detailed routing converge: at 40%
# without padding the router took 9 CPU-minutes, with it 6, at 30% 4.7
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# left free, the tree took buf_16 and drew 41 of the logic's 113 uW in fast mode
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_SOURCES)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# no decap cells; fillers go in before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCES)/fill.tcl
# the fillers leave no room for diodes after detailed routing, where placing two failed (DPL-0036); antennas are
# repaired after global routing, and the final check reports what is left
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
