# ==============================================================================
# logic.mk    Decoder synthesis, SPICE conversion and logic bench
# ==============================================================================

PYTHON ?= build/venv/bin/python
BUILD  ?= build

.PHONY: rtl logic

rtl: $(BUILD)/rtl/rf_decoder.v $(BUILD)/spice/rf_decoder.spice

$(BUILD)/rtl/rf_decoder.v: rtl/rf_decoder.sv rtl/synth.tcl
	@mkdir -p $(@D)
	rm -f $@
	yosys -q -l $(BUILD)/rtl/synth.log -c rtl/synth.tcl -- $@

$(BUILD)/spice/rf_decoder.spice: $(BUILD)/rtl/rf_decoder.v rtl/netlist_to_spice.py | $(BUILD)/venv/.done
	$(PYTHON) rtl/netlist_to_spice.py $< $@

# The bench synthesises its own netlist and does not read $(BUILD)/rtl.
logic:
	BUILD=$(BUILD) benches/logic.sh
