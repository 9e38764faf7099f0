# mixer_ctrl through the stock ORFS flow

CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)
STDCELL_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = mixer_ctrl
export DESIGN_NICKNAME = mixer_ctrl
export PLATFORM = ihp-sg13g2

# Design sources
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/mixer_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE ?= $(CTRL_FLOW_DIR)/constraint.sdc

# Time at the logic's own supply range, 1.43 to 1.58 V
# The platform's defaults are the 1.08 V and 1.32 V libraries, so every
# list the flow reads is set here before the platform's config.mk.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p35V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p65V_m40C.lib
export TYP_LIB_FILES = $(SLOW_LIB_FILES)
export LIB_FILES = $(SLOW_LIB_FILES)

# Repair hold with 50 ps to spare at both corners
export HOLD_SLACK_MARGIN = 0.05

# Tiny die
# The margin keeps the platform's TopMetal core ring inside the die, and
# a core narrower than about 54 um leaves no room for its first TopMetal
# straps (PDN-0185).
export DIE_AREA = 0 0 95.52 98.28
export CORE_AREA = 17.76 18.90 77.76 79.38
export PLACE_DENSITY = 0.6

# Tracks on the cells' grid
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# Supply for the final IR-drop check
export PWR_NETS_VOLTAGES = VDD 1.43

# Fill without decap cells
# signoff's closing traps (ihp-sg13g2) list FILL_CELLS with no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
