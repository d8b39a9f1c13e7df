# sar_ctrl through the stock ORFS flow on sg13g2_stdcell

FLOW_SOURCES := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_SOURCES)))

export DESIGN_NAME = sar_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
# constraint.sdc with this build's comparator delays, from make_sdc.py
export SDC_FILE      = $(PROJECT_ROOT)/build/flow/constraint.sdc

# repair at both kit corners
export CORNERS = slow fast

# floorplan
# The stock power ring needs a core of 100 um or more with 20 um around it.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.70

# The platform's tracks miss the cell grid, so both routing directions get
# the cell pitches on Metal1 to Metal5.
export MAKE_TRACKS   = $(FLOW_SOURCES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Decap cells break M1.b next to some cells, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
