# ==============================================================================
# layout.mk    Resonator section netlist and layout
# ==============================================================================

BUILD ?= build
SECTION_LEAVES = active_inductor neg_gm cm_loop

.PHONY: section

section: $(BUILD)/spice/resonator.spice

# The section's schematic for LVS and for the filter: its level and its leaves.
$(BUILD)/spice/resonator.spice: spice/resonator.spice $(SECTION_LEAVES:%=$(BUILD)/xschem/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@
