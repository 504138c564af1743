# Control logic through the stock ORFS flow on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = tia_ctl
export DESIGN_NICKNAME = tia_ctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tia_ctl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The stock power grid needs a core wider than its TopMetal1 strap pitch
# and offset, so the core is far larger than the 54 cells.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3

# The cells, their sizes and the nets between them are the design. Ports
# stay unbuffered because the read-back must see the driven output net.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_cells.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/release_cells.tcl
export POST_PDN_TCL = $(FLOW_DIR)/keep_cells.tcl

# Tracks on the cells' grid, and a lighter routing adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
