PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG ?= signoff/baomedi.toml
CORNERS = tt ss_cold ff_hot ss_hot ff_hot_wcs
comma = ,
empty =
space = $(empty) $(empty)
CORNER_LIST = $(subst $(space),$(comma),$(CORNERS))
TRANSFER_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim.transfer/spec/transfer/tt

.PHONY: demo handover handover-fine handover-mismatch bias-sensitivity clamps noise model model-records model-fault test deps layout extracted wire-loads whole crossings wells layout-png signoff clean

demo: deps layout
	signoff sim $(CONFIG) transfer --corner tt
	$(PYTHON) scripts/transfer_plot.py $(TRANSFER_RUN)/transfer.dat doc/transfer.png

HANDOVER_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim.handover/spec/handover

handover: deps layout
	signoff sim $(CONFIG) handover --corner $(CORNER_LIST) -j 5
	$(PYTHON) scripts/handover_plot.py doc/handover.png $(foreach corner,$(CORNERS),$(corner)=$(HANDOVER_RUN)/$(corner)/handover.dat)

# the hand-over from 2.2 mV to 10 mV in 0.5 mV steps at ss_hot, where the crawl is slowest; outside CI
handover-fine: deps layout
	signoff sim $(CONFIG) handover --corner ss_hot --at fine=1

# the hand-over landings of 3 to 6 mV from both clamps over 16 fixed-seed mismatch samples, each settled to its
# own final value: the worst sample at tt and ss_hot, records for the datasheet, and the settling_mismatch row
# at ff_hot_wcs. The rows give the corners, since --corner would hold that row's 3 sigma to 4 us at tt and
# ss_hot as well
handover-mismatch: deps layout
	signoff sim benches/handover_mismatch.toml handover_mismatch --samples 16

# every row's bench with the bias generator at 0.45 uA and 0.55 uA at ss_hot and ff_hot_wcs, on the extracted
# blocks: the datasheet's bias tolerance, outside CI; the sampled rows (offset, settling_mismatch) and the model
# are not rerun
BIAS_BENCHES = function error50 error20 loop settle wake supply supply_off noise

bias-sensitivity: deps layout
	signoff sim $(CONFIG) $(BIAS_BENCHES) --corner ss_hot,ff_hot_wcs --at ibias=0.45u,0.55u -j 4

# the clamp references and the clamp currents at the median, medians of 0.75 V, 1.2 V and 1.65 V, at the five
# corners, on the schematic because the deck probes the clamp devices by name; outside CI
clamps: deps
	signoff sim $(CONFIG) clamps --corner $(CORNER_LIST) --schematic -j 5

NOISE_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim.noise/spec/noise

noise: deps layout
	signoff sim $(CONFIG) noise --corner $(CORNER_LIST) -j 5
	$(PYTHON) scripts/noise_plot.py doc/noise.png $(foreach corner,$(CORNERS),$(corner)=$(NOISE_RUN)/$(corner)/noise.dat)

model: deps layout
	signoff sim $(CONFIG) model --corner tt

MODEL_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim.model/spec/model
MODEL_CORNERS = tt ss_cold ff_hot

# the model bench at tt, ss_cold and ff_hot with its records (the static error on the 10 mV grid, the error
# against the nearest spacing, the hand-over against landing, 10,000 offset draws); the agreement at ss_cold
# and ff_hot comes from the same runs; outside CI. The hand-over plot takes the transistor points of the
# corners that make handover has run.
model-records: deps layout
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --at records=1 -j 2
	$(PYTHON) scripts/model_plots.py doc $(foreach corner,$(MODEL_CORNERS),$(corner)=$(MODEL_RUN)/$(corner)_records_1.0/records.json) \
	  $(foreach corner,$(MODEL_CORNERS),$(if $(wildcard $(HANDOVER_RUN)/$(corner)/handover.dat),--handover $(corner)=$(HANDOVER_RUN)/$(corner)/handover.dat))

# the model bench at tt on a copy of the project with the planted fault mirror_cascode_gate applied: the
# fault must move the model's static error through the preamplifier bench; outside CI
model-fault: deps
	rm -rf build/fault && mkdir -p build/fault && git archive HEAD | tar -x -C build/fault
	cd build/fault && patch -p1 < tests/faults/mirror_cascode_gate.patch && \
	  $(MAKE) layout && signoff sim $(CONFIG) model --corner tt

test: deps
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests

deps:
	@$(PYTHON) -c "import pytest, matplotlib, numpy" 2>/dev/null || $(PYTHON) -m pip install -r requirements.txt

# each block's script is run every time, so a patched copy of it always rebuilds; the assembly reads the
# blocks' GDS, so they come first
# the kit's PCell library writes and deletes fixed files in TMPDIR, so each build gets a folder of its own
BLOCKS = baomedi_enable baomedi_bias baomedi_core baomedi_follower

layout: layout-baomedi

layout-baomedi: $(BLOCKS:%=layout-%)

layout-%:
	mkdir -p build/tmp
	tmp=$$(mktemp -d $(CURDIR)/build/tmp/layout.XXXXXX) && \
	TMPDIR=$$tmp PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/$*.py build/gds/$*.gds; \
	status=$$?; rm -rf $$tmp; exit $$status

# every drawn block and the whole selector extracted by signoff into build/extracted/
extracted: layout
	for block in enable bias core follower; do signoff extract signoff/baomedi_$$block.toml baomedi_$$block || exit 1; done
	signoff extract signoff/baomedi_whole.toml baomedi

# the capacitance that the assembly's own wiring adds to the nets between the blocks, for the top level's
# loads in cells/baomedi.spice
wire-loads: extracted
	$(PYTHON) scripts/wire_loads.py build/extracted/baomedi.spice cells/drawn/baomedi.spice build/extracted \
	  VR VOUT NB NBF NCAS PB PCAS PD PD_B IBIAS EN

# the loop (taken from the closed loop), settle and wake benches on the whole selector drawn and extracted
# with the wiring between its blocks, at the five corners; outside CI
whole: deps layout
	signoff sim signoff/baomedi_whole.toml loop_closed settle wake --corner $(CORNER_LIST) -j 2

# the shortest benches at the crossings outside the five corners, with every drawn block extracted; outside CI
CROSSINGS = ff_hot_low ff_cold_high sf_cold_low fs_cold_low fs_hot_high sf_hot_high ss_cold_bcs
CROSSING_BENCHES = function error20 loop settle wake supply_off

crossings: deps extracted
	for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do \
	  $(PYTHON) scripts/crossing.py benches/$$bench.sp $$crossing $(foreach block,$(BLOCKS),--extracted build/extracted/$(block).spice) || exit 1; \
	done; done

# the top level's well junctions must carry the drawn wells' area and perimeter
wells: layout
	$(PYTHON) scripts/wells.py build/gds/baomedi_core_wells.txt cells/baomedi.spice

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/baomedi.gds doc/strip_layout.png --across --width 2400

signoff: layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
