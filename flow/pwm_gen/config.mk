# pwm_gen on ihp-sg13g2

export DESIGN_NAME = pwm_gen
export DESIGN_NICKNAME = pwm_gen
export PLATFORM = ihp-sg13g2

export PWM_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(PWM_FLOW_DIR)/../../rtl/pwm_gen.sv)
export SDC_FILE = $(PWM_FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The kit's power grid stops with PDN-0185 on a 45 um core, too narrow for its TopMetal1
# stripes, so the core is 95 um square and about 5 % full.
export DIE_AREA = 0 0 130 130
export CORE_AREA = 17.5 17.5 112.5 112.5
export PLACE_DENSITY = 0.5

# Repair both corners with some hold margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' grid
export MAKE_TRACKS = $(PWM_FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(PWM_FLOW_DIR)fastroute.tcl

# Fill without decap cells, before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PWM_FLOW_DIR)fill.tcl
