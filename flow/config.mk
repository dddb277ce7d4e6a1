# ankerbit_seq on the stock OpenROAD flow

export DESIGN_NAME = ankerbit_seq
export DESIGN_NICKNAME = ankerbit_seq
export PLATFORM = ihp-sg13g2

export ANKERBIT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(ANKERBIT_FLOW)/../rtl/ankerbit_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ANKERBIT_FLOW)/ankerbit_seq.sdc

# Timing corners of the kit's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Explicit kit cells and ports stay as drawn in the RTL
export DONT_BUFFER_PORTS = 1
export SYNTH_CANONICALIZE_TCL = $(ANKERBIT_FLOW)/canonicalize.tcl
export PRE_FLOORPLAN_TCL = $(ANKERBIT_FLOW)/preserve.tcl

# Floorplan
# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# Routing grid on the cells' pitch
export MAKE_TRACKS = $(ANKERBIT_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(ANKERBIT_FLOW)/fastroute.tcl

# Fill without decaps, which leak in power-down
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No clock tree
# CLK reaches three dont_touch gates, cks two flops and an inverter, cks_n one
# flop, so no net needs buffering. CTS is given cks_n alone, which it skips
# for having one sink, and then leaves every clock net as synthesised.
export CTS_ARGS = -clk_nets cks_n

# Slack of each corner
export POST_FINAL_REPORT_TCL = $(ANKERBIT_FLOW)/corner_slack.tcl
