PYTHON ?= python3
CELLS := INV_X1 NAND2_X1 AOI21_X1 OAI211_X1 BIASTAP

.PHONY: cells ties signoff test measure proof fixture

cells:
	@for cell in $(CELLS); do $(PYTHON) -m ombra cell $$cell || exit 1; done

ties: cells
	$(PYTHON) -m ombra ties BIASTAP

signoff: cells ties
	signoff run signoff/ombra.toml

test:
	$(PYTHON) -m pytest -q

measure:
	$(PYTHON) -m ombra measure

proof:
	$(PYTHON) -m ombra.proof

fixture:
	$(PYTHON) -m ombra.reference --out tests/cases/enumeration.json
