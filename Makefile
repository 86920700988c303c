PYTHON ?= python3
CELLS := INV_X1 NAND2_X1 AOI21_X1 OAI211_X1 BIASTAP

.PHONY: cells signoff test measure

cells:
	@for cell in $(CELLS); do $(PYTHON) -m ombra cell $$cell || exit 1; done

signoff: cells
	signoff run signoff/ombra.toml

test:
	$(PYTHON) -m pytest -q

measure:
	$(PYTHON) -m ombra measure
