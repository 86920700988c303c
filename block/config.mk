export DESIGN_NAME = ombra_block
export DESIGN_NICKNAME = ombra_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(BLOCK_BUILD)/platform

export VERILOG_FILES = $(BLOCK_DIR)/src/ombra_block.v
export SYNTH_NETLIST_FILES = $(BLOCK_BUILD)/ombra_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# only the library's own views: no kit master can enter the block
export SC_LEF = $(BLOCK_DIR)/coresite.lef
export ADDITIONAL_LEFS = $(PROJECT)/build/lef/ombra_dh.lef $(filter-out %/ombra_dh.lef,$(wildcard $(PROJECT)/build/lef/*.lef))
export LIB_FILES = $(PROJECT)/lib/ombra_tile_typ_1p20V_25C.lib
export TYP_LIB_FILES = $(LIB_FILES)
export SLOW_LIB_FILES = $(PROJECT)/lib/ombra_tile_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_FILES)
export GDS_FILES = $(wildcard $(PROJECT)/build/gds/*.gds)
export FILL_CELLS = FILL_X4 FILL_X2 FILL_X1

# double rows over the kit's row grid
export ADDITIONAL_SITES = ombra_dh
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(BLOCK_DIR)/tapcell.tcl
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export MIN_ROUTING_LAYER = Metal1
export MAX_ROUTING_LAYER = Metal5
export OR_SEED = 7
export USE_FILL = 0

# no kit cell may enter: no port buffers, no tie cells
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SYNTH_INSBUF = 0
export REMOVE_ABC_BUFFERS = 1
export ABC_DRIVER_CELL = INV_X1

# the library has no buffer, so placement, repair and the clock tree run without buffering
export GPL_TIMING_DRIVEN = 0
export PRE_RESIZE_TCL = $(BLOCK_DIR)/no_buffers.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BLOCK_DIR)/no_buffers.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/no_buffers.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
