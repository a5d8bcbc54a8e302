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
	review-runs crossings logic-flow sine-model model-run model-parameters

all: rtl layout

# SET-UP
setup: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# RTL
LOGIC_TESTBENCHES := $(RTL_BUILD)/trim_sequencer_tb.vvp $(RTL_BUILD)/trim_sequencer_chop_tb.vvp \
	$(RTL_BUILD)/corrector_tb.vvp

rtl: $(RTL_BUILD)/trim_sequencer_bench.vvp $(RTL_BUILD)/trim_sequencer_cosim_short.vvp $(LOGIC_TESTBENCHES)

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

$(RTL_BUILD)/corrector_tb.vvp: rtl/trim_sequencer.sv rtl/corrector.sv rtl/modulator_logic.sv tests/rtl/corrector_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# Totals over every testbench, the chopped sequencer variant included. Each log is kept in
# build/rtl, and a testbench that does not run to its figures counts as a failure.
# Sign-off judges the printed totals, and the tests pass only with none
LOGIC_BENCH_FLAGS ?=
logic-bench: $(LOGIC_TESTBENCHES)
	$(PYTHON) tools/logic_bench.py $(LOGIC_BENCH_FLAGS) $(RTL_BUILD) $(LOGIC_TESTBENCHES)

# LOGIC FLOW
# The stock OpenROAD flow from synthesis to the final report, afresh in build/flow (flow/config.mk).
# Yosys's abc can hang with a long TMPDIR, so the flow gets /tmp.
FLOW_HOME ?= /opt/orfs/flow
FLOW_TOP ?= modulator_logic
FLOW_RTL ?= rtl/trim_sequencer.sv rtl/corrector.sv rtl/modulator_logic.sv
FLOW_WORK := build/flow
FLOW_REPORTS = $(FLOW_WORK)/reports/sky130hd/$(FLOW_TOP)/base
FLOW_LOGS = $(FLOW_WORK)/logs/sky130hd/$(FLOW_TOP)/base
logic-flow:
	@test -d "$(FLOW_HOME)" || (echo "FLOW_HOME does not name the OpenROAD flow" >&2; exit 1)
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(MAKE) -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(FLOW_WORK) FLOW_ROOT=$(CURDIR) FLOW_TOP=$(FLOW_TOP) FLOW_RTL="$(FLOW_RTL)" \
		finish > $(FLOW_WORK)/flow.log 2>&1 || (tail -n 40 $(FLOW_WORK)/flow.log >&2; exit 1)
	$(PYTHON) tools/flow_figures.py $(FLOW_REPORTS)/6_finish_corners.rpt $(FLOW_REPORTS)/5_route_drc.rpt \
		$(FLOW_LOGS)/5_2_route.json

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
	$(MAKE) -s logic-bench LOGIC_BENCH_FLAGS=--strict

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
# Reruns the whole-circuit decks of a signoff sim run with a tighter step and compares their
# decisions (doc/convergence.md): the trim bench at a 0.25 ns limit, and the first 330 cycles of
# the modulator bench, the whole trim and over 200 normal cycles, at a uniform 0.5 ns limit.
CONVERGENCE_CORNERS ?= tt ff_hot
convergence: setup rtl layout
	@for corner in $(CONVERGENCE_CORNERS); do \
		signoff sim $(CONFIG) trim --corner $$corner --samples 0 > build/convergence_trim_$$corner.log || exit 1; \
		$(PYTHON) tools/convergence.py trim $$corner step || exit 1; \
		signoff sim $(CONFIG) modulator --corner $$corner --samples 0 > build/convergence_modulator_$$corner.log || exit 1; \
		$(PYTHON) tools/convergence.py modulator $$corner uniform 330 || exit 1; \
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
# The modulator bench at tt takes about an hour on one core; its figures print at the end
SINE_OUT := build/sine
sine: setup rtl layout
	@echo "make sine: the whole modulator on transistors at tt, trim and 1024 cycles after it."
	@echo "It takes about 60 minutes on one core and prints its figures when it ends."
	signoff sim $(CONFIG) modulator --corner tt --out $(SINE_OUT) > build/sine.log
	$(PYTHON) tools/plot_spectrum.py $(SINE_OUT)/spec/modulator/tt doc/spectrum_tt.png
	@grep -E "^ *(sndr_one_bit_db|sndr_untrimmed_db|sndr_db|n_plus|n_minus|beta_estimate|vdda_power_mw|strobe_low_changes|trim_decision_errors) = " \
		$(SINE_OUT)/spec/modulator/tt/post.log || (echo "make sine: no figures in the post log" >&2; exit 1)
	@echo "Spectrum: doc/spectrum_tt.png"

# The same from the model in seconds. It takes the parameters that the model bench fitted at the
# corner: those of a local run (make model-run MODEL_CORNER=..., about ten minutes) when there is
# one, else the copies in model/parameters, which make model-parameters writes from such runs.
MODEL_CORNER ?= tt
MODEL_OUT := build/model
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
model-run: setup rtl layout
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --out $(MODEL_OUT) > build/model_$(MODEL_CORNER).log
	@grep -E " = " $(MODEL_OUT)/spec/model/$(MODEL_CORNER)/command.log

sine-model: setup
	$(PYTHON) tools/sine_model.py $(firstword $(wildcard $(MODEL_OUT)/spec/model/$(MODEL_CORNER)/model_parameters.json) \
		model/parameters/$(MODEL_CORNER).json) doc/model_spectrum_$(MODEL_CORNER).png

model-parameters:
	@for corner in $(MODEL_CORNERS); do \
		$(PYTHON) tools/sine_model.py --copy build/model_$$corner/spec/model/$$corner/model_parameters.json \
			model/parameters/$$corner.json || exit 1; \
	done

clean:
	rm -rf build
