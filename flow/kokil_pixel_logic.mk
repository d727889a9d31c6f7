export DESIGN_NAME = kokil_pixel_logic

include $(dir $(DESIGN_CONFIG))common.mk

export VERILOG_FILES = $(PROJECT_DIR)/rtl/kokil_pixel_logic.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/kokil_pixel_logic.sdc

# FLOORPLAN
# The die is the tile's logic strip, 60 um wide at the column pitch.
export DIE_AREA = 0 0 60 53
export CORE_AREA = 1.38 1.36 58.62 $(shell python3 -c 'print($(word 4,$(DIE_AREA)) - 1.36)')
export PLACE_DENSITY = 0.9

# POWER AND ROUTING
# Signals and power stay on met1 to met3, so that met4 and met5 are left to the column's lines
# over the strip. The rails are strapped on met2 at both sides of the strip.
export MAX_ROUTING_LAYER     = met3
export MIN_CLK_ROUTING_LAYER = met2
export PDN_TCL               = $(PROJECT_DIR)/flow/strip_pdn.tcl

# The ports meet the channel and the column's lines within the tile, so they get no buffers of
# their own. The resizer still repairs any slew or load that needs it.
export DONT_BUFFER_PORTS = 1
