# the flow settings that the ombra block and its kit twin share
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(BLOCK_BUILD)/platform
export DESIGN_NAME = ombra_block
export VERILOG_FILES = $(BLOCK_DIR)/src/ombra_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# DIE_AREA and CORE_AREA come from the design's floorplan file, which the Makefile writes with
# ombra.block.flow from BLOCK_UTILIZATION; ORFS would size CORE_UTILIZATION before the taps go in
export PLACE_DENSITY = 0.60
export MIN_ROUTING_LAYER = Metal1
export MAX_ROUTING_LAYER = Metal5
export OR_SEED = 7
export USE_FILL = 0

# no port buffers and no tie cells
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SYNTH_INSBUF = 0
export REMOVE_ABC_BUFFERS = 1

# neither mapping holds a buffer, so placement, repair and the clock tree run without buffering
export GPL_TIMING_DRIVEN = 0
export PRE_RESIZE_TCL = $(BLOCK_DIR)/no_buffers.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BLOCK_DIR)/no_buffers.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/no_buffers.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
