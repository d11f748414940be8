PYTHON ?= python3
CONFIG ?= signoff/baomedi.toml
TRANSFER_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim.transfer/spec/transfer/tt

.PHONY: demo handover test deps signoff clean

demo: deps
	signoff sim $(CONFIG) transfer --corner tt
	$(PYTHON) scripts/transfer_plot.py $(TRANSFER_RUN)/transfer.dat doc/transfer.png

HANDOVER_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim.handover/spec/handover

handover: deps
	signoff sim $(CONFIG) handover --corner tt,ss_cold,ff_hot -j 3
	$(PYTHON) scripts/handover_plot.py doc/handover.png $(foreach corner,tt ss_cold ff_hot,$(corner)=$(HANDOVER_RUN)/$(corner)/handover.dat)

test: deps
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests

deps:
	@$(PYTHON) -c "import pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -r requirements.txt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
