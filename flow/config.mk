# Sequencer through the stock ORFS flow on IHP SG13G2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = pirel_seq
export DESIGN_NICKNAME = pirel_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/pirel_seq.sv
export SDC_FILE      = $(FLOW_DIR)/pirel_seq.sdc

# SystemVerilog through the slang frontend built into Yosys
export SYNTH_HDL_FRONTEND = slang

# Repair and report at both extremes rather than at the typical library alone
export CORNERS = slow fast

# Overfix hold by 50 ps, since the repair sees estimated parasitics and the report extracted ones
export HOLD_SLACK_MARGIN = 0.05

# Die sized from the cell area, with room for the port and repair buffers
export CORE_UTILIZATION = 30

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so we lay our own, and global routing
# keeps 30 % of each layer free for the detailed router
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Switching activity for the power report
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/activity.tcl
