# Column ADC: tables, the sequencer library, runs and tests.

PYTHON ?= python3
SIGNOFF ?= signoff
# ngspice runs at once in make test, one a core. Runs side by side share the machine's memory bandwidth and
# cost more CPU time; make test JOBS=2 measures CI as a 2-core machine runs it (doc/design_review.rst, R7).
JOBS ?= $(shell nproc)
COSIM := build/cosim/sequencer_cosim.so
RTL := rtl/sequencer_cosim.sv rtl/sequencer.sv

.PHONY: all deps tables sequencer benches typical model sndr datasheet fine_bank_run crossings ladder_run drawn layout test clean

all: sequencer benches drawn

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# gm/ID tables of nfet_01v8 and pfet_01v8 at tt
tables:
	$(PYTHON) tools/gmid_tables.py --out tables

# Verilator library of the sequencer for ngspice's d_cosim
sequencer: $(COSIM)

# vlnggen names its library after a .v source only, so the SystemVerilog build comes out as .so and is renamed
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module sequencer_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/cosim/.so || (cat build/cosim/vlnggen.log; exit 1)
	mv build/cosim/.so $@

# generated netlists and decks: rewrite them and fail if they differ from what is committed
GENERATORS := make_ladder make_tap_mux make_tap_mux_bench make_logic_decode make_encoder_sweep \
	make_staircase make_fine_bank

benches: deps
	for generator in $(GENERATORS); do $(PYTHON) tools/$$generator.py || exit 1; done
	git diff --exit-code --stat -- netlist benches || (echo "generated files differ from their generators"; exit 1)

# the main job: the whole converter converting its staircase at the typical corner
typical: deps sequencer drawn
	$(SIGNOFF) sim signoff/adc.toml staircase --corner tt

# the behavioural model at a corner: block runs with their mismatch samples, 1,000 dies and the SNDR of 100
CORNER ?= ss
MODEL_RUN := build/model/$(CORNER)
model: deps sequencer drawn
	$(SIGNOFF) sim signoff/adc.toml model --corner $(CORNER) --out $(MODEL_RUN) -j 1

# the SNDR of the lowest of 100 dies, every die's SNDR and offset rms, from that run's parameters
sndr: model
	$(PYTHON) -m adc_model sndr $(MODEL_RUN)/spec/model/$(CORNER)/parameters.json --dies 100 --seed 2

# doc/datasheet.md and its plots, from the last make test (signoff's tables and run folders) and the model at ss
datasheet: deps
	$(PYTHON) tools/make_datasheet.py

# review runs R1, R2 (fine bank) and R4 (ladder), results in doc/design_review.rst
fine_bank_run: deps sequencer drawn
	$(SIGNOFF) sim signoff/adc.toml fine_bank --corner tt
	$(SIGNOFF) sim signoff/adc.toml fine_bank --corner ss
	$(SIGNOFF) sim signoff/adc.toml fine_bank --corner ff

# crossings of the specification's ranges (benches/crossings.toml), results in doc/design_review.rst;
# each corner is a target of its own, so that make -j runs them side by side, one ngspice thread each
CROSSINGS := ss_hot ff_low_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := track_hold_static track_hold_sine held_settling buffer_loop autozero_loop comparator_offset \
	ladder logic_decode encoder_sweep fine_bank
STAIRCASE_CROSSINGS := ss_hot ff_low_supply

crossings: $(addprefix crossing-,$(CROSSINGS)) $(addprefix crossing-staircase-,$(STAIRCASE_CROSSINGS))

crossing-staircase-%: deps sequencer drawn
	$(SIGNOFF) sim benches/crossings.toml staircase --corner $* --out build/crossings/staircase_$* -j 1

crossing-%: deps sequencer drawn
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $* --out build/crossings/$* -j 1

ladder_run: deps
	for corner in tt ss ff; do $(SIGNOFF) sim signoff/adc.toml ladder --corner $$corner --at temp=-10,27,70 || exit 1; done

# comparator and fine bank, drawn into build/layout; every bench simulates their extraction
LAYOUT := build/layout/fine_bank.gds
# what the benches simulate: Magic's extraction with each transistor's fingers joined into one device
MERGED := build/layout/comparator.merged.spice build/layout/fine_bank.merged.spice

drawn: $(LAYOUT) $(MERGED)

$(LAYOUT): layout/fine_bank.py layout/devices.tcl build/deps.stamp
	$(PYTHON) layout/fine_bank.py --out build/layout

$(MERGED) &: $(LAYOUT) layout/merge_fingers.py
	$(SIGNOFF) extract signoff/fine_bank.toml comparator fine_bank
	for cell in comparator fine_bank; do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/layout/$$cell.merged.spice || exit 1; done

# drawn, pictured in doc/fine_bank.png, then DRC, LVS and extraction
layout: drawn
	klayout -zz -r layout/render.py -rd gds=$(LAYOUT) -rd cell=fine_bank -rd png=doc/fine_bank.png
	$(SIGNOFF) run signoff/fine_bank.toml

test: deps sequencer benches drawn
	$(PYTHON) -m pytest -q
	@for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; $(SIGNOFF) run $$config -j $(JOBS) || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
