include $(BLOCK_DIR)/common.mk
include $(BLOCK_BUILD)/floorplan_ombra.mk

export DESIGN_NICKNAME = ombra_block
export SYNTH_NETLIST_FILES = $(BLOCK_BUILD)/ombra_block.v

# only the library's own views: no kit master can enter the block
export SC_LEF = $(BLOCK_DIR)/coresite.lef
export ADDITIONAL_LEFS = $(PROJECT)/build/lef/ombra_dh.lef $(filter-out %/ombra_dh.lef,$(wildcard $(PROJECT)/build/lef/*.lef))
export LIB_FILES = $(PROJECT)/lib/ombra_tile_typ_1p20V_25C.lib
export TYP_LIB_FILES = $(LIB_FILES)
export SLOW_LIB_FILES = $(PROJECT)/lib/ombra_tile_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_FILES)
export GDS_FILES = $(wildcard $(PROJECT)/build/gds/*.gds)
export FILL_CELLS = FILL_X4 FILL_X2 FILL_X1
export ABC_DRIVER_CELL = INV_X1

# double rows over the kit's row grid, with the project's tracks, taps and power grid
export ADDITIONAL_SITES = ombra_dh
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(BLOCK_DIR)/tapcell.tcl
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
