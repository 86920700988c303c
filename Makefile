PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.yaml)))

# this checkout ahead of any installed ombra, so that every target and every flow hook runs the
# code of the checkout it was started in, whatever another checkout has installed since
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

# the package's dependencies only, read from pyproject.toml; the package itself is not installed
requirements = $(shell $(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	print(" ".join(repr(item) for item in project["dependencies"] + project["optional-dependencies"].get("$(1)", [])))')

.PHONY: install install-test install-study cells ties char views signoff test measure proof fixture block wells block-kit pin-access sweep bias-study

install:
	$(PYTHON) -m pip install -q $(call requirements)

install-test:
	$(PYTHON) -m pip install -q $(call requirements,test)

install-study:
	$(PYTHON) -m pip install -q $(call requirements,study)

cells: install
	@for cell in $(CELLS); do $(PYTHON) -m ombra cell $$cell || exit 1; done

ties: install cells
	$(PYTHON) -m ombra ties BIASTAP

# the tables, then the step check: INV_X1's light-load points again at half the step
char: install
	$(PYTHON) -m ombra char
	$(PYTHON) -m ombra.char.step

# the views to commit, from the last build
views:
	cp build/cdl/*.cdl build/verilog/*.v cells/
	cp build/lef/*.lef lef/
	mkdir -p lib && cp build/lib/*.lib lib/

# the bias bench's zero-bias INV_X1 delays, as signoff's run printed them, against the Liberty
signoff: install cells ties char block wells
	signoff run signoff/ombra.toml
	$(PYTHON) -m ombra.char.bias liberty

test: install-test
	$(PYTHON) -m pytest -q

measure: install
	$(PYTHON) -m ombra measure

proof: install
	$(PYTHON) -m ombra.place.proof

fixture: install
	$(PYTHON) -m ombra.place.reference --out tests/cases/enumeration.json

# the routed block, with a run-time copy of the kit's platform
FLOW_HOME ?= /opt/orfs/flow
BLOCK_BUILD := $(CURDIR)/build/block
BLOCK_STEP ?= finish
# the share of the core that cells and tap columns fill, in percent
BLOCK_UTILIZATION ?= 35
BLOCK_RESULTS := $(BLOCK_BUILD)/results/ihp-sg13g2/ombra_block/base

block: install cells
	rm -rf $(BLOCK_BUILD) && mkdir -p $(BLOCK_BUILD)
	cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 $(BLOCK_BUILD)/platform
	yosys -q -l $(BLOCK_BUILD)/synth.log -s block/synth.ys
	$(PYTHON) -m ombra.block.flow netlist $(BLOCK_BUILD)/ombra_block.v
	$(PYTHON) -m ombra.block.flow floorplan $(BLOCK_BUILD)/ombra_block.v $(BLOCK_UTILIZATION) --taps build/lef/*.lef \
		> $(BLOCK_BUILD)/floorplan_ombra.mk
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(BLOCK_BUILD) \
		PROJECT=$(CURDIR) BLOCK_DIR=$(CURDIR)/block BLOCK_BUILD=$(BLOCK_BUILD) \
		OMBRA_PYTHON=$(shell command -v $(PYTHON)) $(BLOCK_STEP)
	$(PYTHON) -m ombra.block.flow masters $(BLOCK_RESULTS)/6_final.def
	$(PYTHON) -m ombra.block.flow ring $(BLOCK_RESULTS)/6_final.gds

wells: install
	$(PYTHON) -m ombra wells $(BLOCK_RESULTS)/6_final.gds

# the same block in the kit's cells, and the pin-access table of both
KIT_RESULTS := $(BLOCK_BUILD)/results/ihp-sg13g2/ombra_block_kit/base

block-kit: install
	mkdir -p $(BLOCK_BUILD)
	test -d $(BLOCK_BUILD)/platform || cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 $(BLOCK_BUILD)/platform
	$(PYTHON) -m ombra.block.pinaccess subset $(BLOCK_BUILD)/kit_cells.lib
	yosys -q -l $(BLOCK_BUILD)/synth_kit.log -s block/synth_kit.ys
	$(PYTHON) -m ombra.block.flow floorplan $(BLOCK_BUILD)/ombra_block_kit.v $(BLOCK_UTILIZATION) \
		$(BLOCK_BUILD)/platform/lef/sg13g2_stdcell.lef > $(BLOCK_BUILD)/floorplan_kit.mk
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/kit.mk WORK_HOME=$(BLOCK_BUILD) \
		BLOCK_DIR=$(CURDIR)/block BLOCK_BUILD=$(BLOCK_BUILD) finish

pin-access: install
	ODB=$(BLOCK_RESULTS)/6_final.odb PINS=$(BLOCK_BUILD)/pins_ombra.csv openroad -no_init -exit block/pins.tcl
	ODB=$(KIT_RESULTS)/6_final.odb PINS=$(BLOCK_BUILD)/pins_kit.csv openroad -no_init -exit block/pins.tcl
	$(PYTHON) -m ombra.block.pinaccess table \
		--block ombra $(BLOCK_BUILD)/pins_ombra.csv $(BLOCK_BUILD)/reports/ihp-sg13g2/ombra_block/base/5_route_drc.rpt \
		$(BLOCK_BUILD)/logs/ihp-sg13g2/ombra_block/base/5_2_route.log \
		--block kit $(BLOCK_BUILD)/pins_kit.csv $(BLOCK_BUILD)/reports/ihp-sg13g2/ombra_block_kit/base/5_route_drc.rpt \
		$(BLOCK_BUILD)/logs/ihp-sg13g2/ombra_block_kit/base/5_2_route.log

# the utilisation sweep of both blocks, a study outside CI, on the netlists of the last block and
# block-kit runs; every step has its own WORK_HOME under build/sweep
sweep: install
	$(PYTHON) block/sweep.py

# every logic cell at the bias points and over the bias sweep, a study outside CI
bias-study: install-study cells
	$(PYTHON) -m ombra.char.bias study
