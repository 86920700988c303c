# the same block mapped to the kit's cells of the same functions, for the pin-access study
include $(BLOCK_DIR)/common.mk
# the platform's tapcell.tcl only cuts rows: the kit's cells carry their own well ties, so this
# core is sized from the cells alone
include $(BLOCK_BUILD)/floorplan_kit.mk

export DESIGN_NICKNAME = ombra_block_kit
export SYNTH_NETLIST_FILES = $(BLOCK_BUILD)/ombra_block_kit.v
export LIB_FILES = $(BLOCK_BUILD)/kit_cells.lib
export ABC_DRIVER_CELL = sg13g2_inv_1
export PDN_TCL = $(BLOCK_DIR)/pdn_kit.tcl
