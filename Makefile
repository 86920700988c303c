PYTHON ?= python3
CELLS := INV_X1 NAND2_X1 AOI21_X1 OAI211_X1 BIASTAP

.PHONY: cells ties char views signoff test measure proof fixture

cells:
	@for cell in $(CELLS); do $(PYTHON) -m ombra cell $$cell || exit 1; done

ties: cells
	$(PYTHON) -m ombra ties BIASTAP

char:
	$(PYTHON) -m ombra char

# the views to commit, from the last build
views:
	cp build/cdl/*.cdl build/verilog/*.v cells/
	cp build/lef/*.lef lef/
	mkdir -p lib && cp build/lib/*.lib lib/

signoff: cells ties char
	signoff run signoff/ombra.toml

test:
	$(PYTHON) -m pytest -q

measure:
	$(PYTHON) -m ombra measure

proof:
	$(PYTHON) -m ombra.proof

fixture:
	$(PYTHON) -m ombra.reference --out tests/cases/enumeration.json
