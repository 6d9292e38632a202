# ==============================================================================
# Makefile    Netlists, benches, tests and sign-off of Bolt-Pass
# ==============================================================================

PYTHON  ?= build/venv/bin/python
PYTHON3 ?= /usr/bin/python3
BUILD   ?= build
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   = signoff/boltpass.toml
SECTION_CONFIG = signoff/resonator.toml
LEAVES   = bias_core bias_lines wake_hold gm_input gm_couple active_inductor neg_gm cm_loop out_buffer
NETLISTS = $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all venv netlists filter test signoff check plots sim-% clean

all: netlists rtl section layout

include mk/logic.mk
include mk/flow.mk
include mk/layout.mk

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(BUILD)/venv/.done

$(BUILD)/venv/.done: requirements.txt
	$(PYTHON3) -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install -q -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Leaf netlists from the schematics
# ------------------------------------------------------------------------------
# xschem exits 1 without a netlist where HOME has no .xschem folder.

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) $< > $(@D)/$*.log 2>&1
	test -s $@

# ------------------------------------------------------------------------------
# Main job, tests and sign-off
# ------------------------------------------------------------------------------

# The main job runs trim and wake once, at typical's supply and temperature
# (the crossing rows would otherwise add their own) and without mismatch
# samples. signoff sim exits 1 when a row misses, so the job fails only when
# a bench printed no figures, which is how a failed simulation shows.
FILTER_RUN = $(BUILD)/filter

filter: SHELL := /bin/bash
filter: all venv
	set -o pipefail; signoff sim $(CONFIG) trim wake --corner typical --samples 0 \
		--at temp=27 --at vdd=1.2 --out $(FILTER_RUN) 2>&1 | tee $(BUILD)/filter.log \
		|| test $$? -eq 1
	@grep -q '^trim typical [^:]*: .*centre_error_pct=' $(BUILD)/filter.log || { echo "filter: the trim bench printed no figures" >&2; exit 1; }
	@grep -q '^wake typical [^:]*: .*wake_ns=' $(BUILD)/filter.log || { echo "filter: the wake bench printed no figures" >&2; exit 1; }

sim-%: all venv
	signoff sim $(CONFIG) $* --corner typical

test: all venv
	$(PYTHON) -m pytest -q tests

signoff: all venv
	signoff run $(SECTION_CONFIG)
	signoff run $(CONFIG)

# The command that CI runs: unit tests, then the whole sign-off of the drawn
# section and of the filter.
check: test
	@echo "signoff/pending lists every open item:"
	@cat signoff/pending
	signoff run $(SECTION_CONFIG)
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# From the whole sign-off run by default. While working, for example:
# make plots PLOT_RUN=build/sim-plots PLOTS=response,centre PLOT_CORNERS=typical

PLOT_RUN     ?= $(BUILD)/signoff/boltpass
PLOTS        ?= response,centre,wake,noise,coverage,layout
PLOT_CORNERS ?= typical,slow_cold,fast_hot,slow_fast_rc

plots: venv layout
	$(PYTHON) doc/plots.py $(PLOT_RUN) --plots $(PLOTS) --corners $(PLOT_CORNERS)

clean:
	rm -rf $(BUILD)
