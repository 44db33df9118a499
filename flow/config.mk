# illstore sequencer through ORFS's stock flow, ihp-sg13g2 (sg13g2_stdcell). Run by flow/run.sh.
ILLSTORE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ILLSTORE_ROOT := $(abspath $(ILLSTORE_FLOW)/..)

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

# SystemVerilog through yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(ILLSTORE_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(ILLSTORE_FLOW)/constraint.sdc
# ABC aims at CLKW, the faster clock (the platform reads no period from this SDC)
export ABC_CLOCK_PERIOD_IN_PS = 25000
# SDC_FILE is unset by the clock tree step; post_cts.tcl reads it under this name
export ILLSTORE_SDC       = $(ILLSTORE_FLOW)/constraint.sdc

# Two corners for every repair: slow 1.08 V 125 C and fast 1.32 V -40 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: a small block inside the platform's 17.5 um core margin for the rings
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(ILLSTORE_FLOW)/make_tracks.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(ILLSTORE_FLOW)/post_cts.tcl

# Routing: layer adjustment 0.3
export FASTROUTE_TCL = $(ILLSTORE_FLOW)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
