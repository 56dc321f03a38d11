# akaveil key macro

SIGNOFF ?= signoff
CONFIG := signoff/akaveil.toml
PYTHON ?= python3

.PHONY: typ corners enroll ber datasheet build layout picture crossings check test signoff clean

# Wake the macro at tt for both dies and print each key
typ:
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --samples 2 --out build/typ
	@for log in build/typ/spec/macro/tt_sample_*/command.log; do \
	    echo "$$log:"; grep -E "^(macro: corner|key|ones_fraction|valid_bits|wake_us|flipped_bits|active_current_ua) " $$log; \
	done

# Bits that flip against the enrolled typical read, at each corner
corners:
	$(SIGNOFF) sim $(CONFIG) macro --corner tt,ss_cold,ff_hot --samples 2 -j $(SIGNOFF_JOBS) --out build/corners
	@for log in build/corners/spec/macro/*/command.log; do \
	    echo "$$log:"; grep -E "^(macro: corner|key|flipped_bits|valid_bits|model_flip_pct|model_agreement_pp) " $$log; \
	done

# Sweep the model over temperature and supply from the typical runs of make corners
MODEL_PARAMETERS := $(foreach seed,1 2,build/corners/spec/macro/tt_sample_$(seed)/model_parameters.json)
ber:
	@for file in $(MODEL_PARAMETERS); do test -f $$file || { echo "ber: $$file is missing; run make corners first"; exit 1; }; done
	$(PYTHON) -m akaveil.ber_sweep $(MODEL_PARAMETERS) --json build/model/ber_sweep.json --report doc/results/ber_sweep.md

# Draw the datasheet's plots from the supply bench, make corners and make ber
datasheet: ber
	$(SIGNOFF) sim $(CONFIG) supply --corner tt,ss_cold,ff_hot --samples 2 -j 3 --out build/datasheet/supply
	$(PYTHON) -m akaveil.datasheet_plots --supply build/datasheet/supply --corners build/corners \
	    --ber build/model/ber_sweep.json --out doc/plots

# Write the enrolled keys of seeds 1 and 2 from the typical read
enroll:
	rm -rf build/enrol
	@# The sim also judges rows that are still open, so its exit code is not the
	@# enrolment's. The merge fails where a seed's run wrote no enrolled key.
	-AKAVEIL_ENROLL=1 $(SIGNOFF) sim $(CONFIG) macro --corner tt --samples 2 --out build/enroll_runs
	$(PYTHON) -m akaveil.enrolment_merge build/enrol/tt benches/enrolled_keys.json

# Compile the sequencer and its d_cosim wrapper, and synthesise the sequencer
build:
	mkdir -p build
	iverilog -g2012 -o build/sequencer.vvp rtl/akaveil_sequencer.sv benches/akaveil_sequencer_cosim.sv
	yosys -q -l build/sequencer_synth.log -p "read_slang rtl/akaveil_sequencer.sv; synth -top akaveil_sequencer; stat"
	@grep -E "cells$$" build/sequencer_synth.log | tail -1

# Draw the column, check its matched pairs, then extract it and match it
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
layout:
	mkdir -p build/layout
	cat spice/akaveil_column.spice spice/akaveil_cell.spice spice/akaveil_follower.spice spice/akaveil_latch.spice > build/layout/akaveil_column.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/akaveil_column.tcl > build/layout/magic.log 2>&1
	@grep -q '^wrote ' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "layout: Magic stopped early"; exit 1; }
	$(LAYOUT_PYTHON) layout/check_pairs.py build/layout/akaveil_column.gds
	$(SIGNOFF) extract signoff/akaveil_column.toml akaveil_column
	$(LAYOUT_PYTHON) layout/check_coupling.py build/extracted/akaveil_column.spice

# Draw the column's picture for the docs from the GDS that make layout wrote
picture: layout
	$(LAYOUT_PYTHON) layout/draw_png.py build/layout/akaveil_column.gds doc/akaveil_column.png doc/akaveil_cell.png

# Run the short benches once at the corner crossings (not run by CI)
crossings: layout
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) crossings/akaveil_crossings.toml; status=$$?; \
	echo "crossings: report in build/signoff/akaveil_crossings/report.json, table in build/signoff/akaveil_crossings/spec/table.md"; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

# A macro-level ngspice run of the extracted column holds about 3.3 GB, so the
# job count follows the memory
SIGNOFF_JOBS ?= $(shell $(PYTHON) -c "import os; memory = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES'); print(max(1, min(os.cpu_count(), int(memory / (3.5 * 2**30)))))")

signoff:
	for config in $$(ls signoff/*.toml | grep -v limits.toml); do $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; done
	@echo "open items in signoff/pending:"
	@cat signoff/pending

check: test layout signoff

clean:
	rm -rf build
