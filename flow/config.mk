# Read sequencer on IHP SG13G2, stock ORFS flow
# run_flow.py passes this file as DESIGN_CONFIG and puts WORK_HOME in its run folder.

export DESIGN_NAME = read_sequencer
export PLATFORM = ihp-sg13g2
export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(DESIGN_DIR)/..)
PDK_ROOT ?= /opt/pdk

# Sources and constraints
# The flow elaborates the RTL with slang, as the project's own synthesis does, and this
# machine's Yosys has read_slang built in.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/read_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Kit Liberty, repaired at both corners
# The platform's copies are an older revision than the kit's, so the kit's are named here.
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
# The hold margin covers the gap between the flow's timing of both corners in one session
# and the timing of one corner at a time in run_flow.py.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The stock grid's TopMetal1 straps need a core over 54 um wide.
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# Tracks on the cells' grid
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# Output ports
# Only the inputs get port buffers, so HOLD and LATCH drive their pins from the flip-flop or
# its inverter: 0.17 and 0.22 ns of slack against their 1 ns budget at the slow corner, where
# output buffers leave 0.08 and 0.14 ns. repair_design still buffers WLEN and PRECHARGE,
# whose flip-flops alone would give edges over 0.3 ns.
export BUFFER_PORTS_ARGS = -inputs

# Clock tree
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The clock latency counts against the analog controls' 1 ns budget, and buf_8 cuts it at
# the slow corner from 0.39 to 0.31 ns on the falling edge and from 0.31 to 0.26 ns on the
# rising edge, against the buf_2 and buf_4 that CTS picks by itself.
export CTS_BUF_LIST = sg13g2_buf_8

# Global routing
# An empty FASTROUTE_TCL makes the flow apply ROUTING_LAYER_ADJUSTMENT in place of the platform's 0.05.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill before detailed routing
# Decap cells are left out, and the fill goes in ahead of detailed routing, which then routes it clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

export NUM_CORES ?= 2
