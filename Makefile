PYTHON ?= python3
IVERILOG ?= iverilog
CONFIG := signoff/modulator.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_BUILD := build/layout
RTL_BUILD := build/rtl
STAMP := build/.python-packages

.PHONY: all setup rtl layout layout-png test check signoff pending sine clean logic-bench convergence \
	review-runs crossings

all: rtl layout

# SET-UP
setup: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# RTL
rtl: $(RTL_BUILD)/trim_sequencer_bench.vvp $(RTL_BUILD)/trim_sequencer_cosim_short.vvp \
	$(RTL_BUILD)/trim_sequencer_tb.vvp $(RTL_BUILD)/trim_sequencer_chop_tb.vvp

# Benches shorten the power-up wait to 8 cycles
$(RTL_BUILD)/trim_sequencer_bench.vvp: rtl/trim_sequencer.sv rtl/trim_sequencer_cosim.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -P trim_sequencer_cosim.WAIT=8 -o $@ -s trim_sequencer_cosim $^

$(RTL_BUILD)/trim_sequencer_tb.vvp: rtl/trim_sequencer.sv tests/rtl/trim_sequencer_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(RTL_BUILD)/trim_sequencer_chop_tb.vvp: rtl/trim_sequencer.sv tests/rtl/trim_sequencer_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -P trim_sequencer_tb.CHOP_PERIOD=3 -o $@ $^

$(RTL_BUILD)/trim_sequencer_cosim_short.vvp: rtl/trim_sequencer.sv rtl/trim_sequencer_cosim.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -P trim_sequencer_cosim.WAIT=4 -P trim_sequencer_cosim.VALID_DELAY=4 \
		-o $@ -s trim_sequencer_cosim $^

# The chopped variant must pass too, but the figures printed last are the product's
logic-bench: $(RTL_BUILD)/trim_sequencer_tb.vvp $(RTL_BUILD)/trim_sequencer_chop_tb.vvp
	vvp -n $(RTL_BUILD)/trim_sequencer_chop_tb.vvp > $(RTL_BUILD)/chop_tb.log || (cat $(RTL_BUILD)/chop_tb.log; exit 1)
	vvp -n $(RTL_BUILD)/trim_sequencer_tb.vvp

# LAYOUT
# Magic reads the script from stdin once it fails, so stdin is closed and the cells must be new.
layout:
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/ota.gds $(LAYOUT_BUILD)/cmfb.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 \
		|| (cat $(LAYOUT_BUILD)/magic.log; exit 1)
	@test -s $(LAYOUT_BUILD)/ota.gds && test -s $(LAYOUT_BUILD)/cmfb.gds \
		|| (cat $(LAYOUT_BUILD)/magic.log; echo "layout/ota.tcl did not write both cells"; exit 1)

layout-png: layout
	$(PYTHON_EXE) tools/plot_layout.py $(LAYOUT_BUILD)/ota.gds $(LAYOUT_BUILD)/cmfb.gds doc/ota_layout.png

# TESTS
test: setup rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic-bench

check: test signoff pending

signoff: setup rtl layout
	@$(PYTHON) tools/cpu_time.py Sign-off sh -c 'status=0; for config in $(CONFIGS); do \
		log=build/signoff_$$(basename $$config .toml).log; \
		signoff run $$config 2>&1 | tee $$log; \
		tail -n 1 $$log | grep -Eq "^SIGNOFF (PASS|OPEN)" || status=1; \
	done; exit $$status'

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# CONVERGENCE
# Reruns the whole-circuit decks of a signoff sim run at a 0.25 ns step limit and compares their
# decisions (doc/convergence.md). The modulator check covers the first 200 cycles, trim included.
CONVERGENCE_CORNERS ?= tt ff_hot
convergence: setup rtl layout
	@for corner in $(CONVERGENCE_CORNERS); do \
		signoff sim $(CONFIG) trim --corner $$corner --samples 0 > build/convergence_trim_$$corner.log || exit 1; \
		$(PYTHON) tools/convergence.py trim $$corner step || exit 1; \
		signoff sim $(CONFIG) modulator --corner $$corner --samples 0 > build/convergence_modulator_$$corner.log || exit 1; \
		$(PYTHON) tools/convergence.py modulator $$corner step 200 || exit 1; \
	done

# REVIEW RUNS R3 AND R9
# Trim with VCM 20 mV off the ladder midpoint and with a DC input (doc/review_runs.md)
REVIEW_CORNER ?= tt
review-runs: setup rtl layout
	signoff sim $(CONFIG) trim --corner $(REVIEW_CORNER) --samples 0 > build/review_trim_$(REVIEW_CORNER).log
	$(PYTHON) tools/review_runs.py $(REVIEW_CORNER)

# CROSSINGS
# Each block's shortest bench at the corners where the specification's ranges cross, with the
# corners defined in tools/crossings.toml, out of CI (doc/crossings.md)
CROSSINGS_OUT ?= build/crossings
CROSSINGS_JOBS ?= 3
crossings: setup rtl layout
	$(PYTHON) tools/crossings.py run $(CROSSINGS_OUT) $(CROSSINGS_JOBS)

# DEMO
sine: setup rtl layout
	signoff sim $(CONFIG) modulator --corner tt | tee build/sine.log
	$(PYTHON) tools/plot_spectrum.py build/signoff/modulator.sim.modulator/spec/modulator/tt doc/spectrum_tt.png

clean:
	rm -rf build
