export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# the flow places rtl/synth.sh's netlist, the one that the benches simulate, and synthesises nothing
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/sequencer/sequencer.v
export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE            = $(PROJECT_ROOT)/flow/constraint.sdc

# floorplan
# The die is the macro's width. The core leaves one site at each side and three Metal3 tracks
# above and below for the pins, and holds 10 rows.
export DIE_AREA  = 0 0 129.12 40.32
export CORE_AREA = 0.48 1.26 128.64 39.06
export PLACE_DENSITY = 0.70
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export PDN_TCL       = $(PROJECT_ROOT)/flow/pdn.tcl
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl
export POST_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/rows.tcl

# no port buffers and one tie cell
export DONT_BUFFER_PORTS      = 1
export SKIP_REPAIR_TIE_FANOUT = 1

# timing repair at both Liberty corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# port budgets follow the built tree, so the repair after it moves to post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL  = $(PROJECT_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# clock nets buffered only past the fanout limit
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/clock_tree.tcl
export SEQUENCER_CLOCK_BUFFER = sg13g2_buf_1

# routing
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal3
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# hold is mended with the smallest delay cell, whose leakage is under half that of the others
export DONT_USE_CELLS += sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# The rails join the macro's stripes only in the macro, so the block has no supply grid to analyse.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
