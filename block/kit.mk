# the same block mapped to the kit's cells of the same functions, for the pin-access study
include $(BLOCK_DIR)/common.mk

export DESIGN_NICKNAME = ombra_block_kit
export SYNTH_NETLIST_FILES = $(BLOCK_BUILD)/ombra_block_kit.v
export LIB_FILES = $(BLOCK_BUILD)/kit_cells.lib
export ABC_DRIVER_CELL = sg13g2_inv_1
export PDN_TCL = $(BLOCK_DIR)/pdn_kit.tcl
