# ORFS configuration of the sinc3 decimator (rtl/sinc3.sv) on ihp-sg13g2.
# Run from the project's root (benches/flow.py does, with WORK_HOME=build/flow, NUM_CORES=2):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
# Everything it writes stays under build/flow/ and is never committed.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sinc3.sdc

# One corner: the platform's typical Liberty (typ_1p20V_25C). At 512 kHz every path has
# hundreds of ns of slack; the row judges the flow's own reports at this corner.

# A few hundred cells: a small core, generous utilisation; CORE_MARGIN (platform 17.5 um) holds
# the TopMetal rings.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The ihp-sg13g2 traps of signoff's closing notes:
# Liberty's max fanout of 8 binds the clock tree: leaf clusters of 8 at most, root buffered.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# Fill without decap cells (the platform's list has sg13g2_decap_4/8).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# Tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1-Metal5) and a layer adjustment
# of 0.3 for the global router.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export TNS_END_PERCENT = 100

# Area mapping in ABC: at 512 kHz the speed script only adds cells.
export ABC_AREA = 1
# Metal fill (the platform's fill.json), in the core only. The platform deck judges the block's
# global densities like a chip's; benches/flow.py runs flow/fill.py on the merged GDS before the
# flow's DRC, which adds Activ and GatPoly filler in the ring around the core and metal filler where
# this fill leaves room (docs/notes/sinc3-drc-density.md).
export USE_FILL = 1
