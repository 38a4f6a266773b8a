PROJECT_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sar
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/design/trim_search.sv \
                      $(PROJECT_ROOT)/design/trim_gain.sv \
                      $(PROJECT_ROOT)/design/trim_sar.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The channel runs from 1.62 to 1.98 V and -20 to 85 C, and the kit has no
# view at those ends. At 1.60 V the cold view is slower than the 100 C one
# (temperature inversion), so it is the slow corner. The fast corner is the
# kit's fastest view, 1.95 V at -40 C, which sits 30 mV below the top supply
# and is covered by the hold margin.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The hold margin (ns) is above what the 5% derate takes from the shortest
# paths at the fast corner.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.4

# conb_1 beside some cells breaks npc.2 in the kit's rules, so every cell is
# padded by one site at each legalisation.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
