PYTHON ?= python3
CONFIG ?= signoff/baomedi.toml
TRANSFER_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim.transfer/spec/transfer/tt

.PHONY: demo test deps signoff clean

demo: deps
	signoff sim $(CONFIG) transfer --corner tt
	$(PYTHON) scripts/transfer_plot.py $(TRANSFER_RUN)/transfer.dat doc/transfer.png

test: deps
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests

deps:
	@$(PYTHON) -c "import pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -r requirements.txt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
