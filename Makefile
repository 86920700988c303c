PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.yaml)))

.PHONY: install install-test cells ties char views signoff test measure proof fixture

install:
	$(PYTHON) -m pip install -q -e .

install-test:
	$(PYTHON) -m pip install -q -e ".[test]"

cells: install
	@for cell in $(CELLS); do $(PYTHON) -m ombra cell $$cell || exit 1; done

ties: install cells
	$(PYTHON) -m ombra ties BIASTAP

char: install
	$(PYTHON) -m ombra char

# the views to commit, from the last build
views:
	cp build/cdl/*.cdl build/verilog/*.v cells/
	cp build/lef/*.lef lef/
	mkdir -p lib && cp build/lib/*.lib lib/

signoff: install cells ties char
	signoff run signoff/ombra.toml

test: install-test
	$(PYTHON) -m pytest -q

measure: install
	$(PYTHON) -m ombra measure

proof: install
	$(PYTHON) -m ombra.proof

fixture: install
	$(PYTHON) -m ombra.reference --out tests/cases/enumeration.json
