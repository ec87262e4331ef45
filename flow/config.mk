# Phase logic through the stock OpenROAD flow on IHP SG13G2

export DESIGN_NAME = phasegen
export DESIGN_NICKNAME = phasegen
export PLATFORM = ihp-sg13g2

export PROJECT_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export WORK_HOME ?= $(PROJECT_HOME)/build/flow

export VERILOG_FILES = $(PROJECT_HOME)/rtl/phasegen.sv
export SDC_FILE = $(PROJECT_HOME)/flow/phasegen.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The stock power grid needs a core of about 54 um, so the die is kept at 93 um
# although the logic fills a small part of it.
export DIE_AREA = 0 0 93.12 93.24
export CORE_AREA = 19.2 18.9 73.92 75.6
export PLACE_DENSITY = 0.35

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree
# Liberty limits every output to a fanout of 8, the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so we make our own.
export MAKE_TRACKS = $(PROJECT_HOME)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_HOME)/flow/fastroute.tcl

# Fill, without the kit's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
