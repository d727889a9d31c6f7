export DESIGN_NAME = kokil_column_logic

include $(dir $(DESIGN_CONFIG))common.mk

export VERILOG_FILES = $(PROJECT_DIR)/rtl/kokil_column_logic.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/kokil_column_logic.sdc

# FLOORPLAN
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 5 5 75 75
export PLACE_DENSITY = 0.6
