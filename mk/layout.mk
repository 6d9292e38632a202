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

# ------------------------------------------------------------------------------
# Section layout
# ------------------------------------------------------------------------------
# Magic draws the section from its script; the kit's EXTBlock is then added
# over each rppd, which Magic leaves out of its GDS.

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: $(BUILD)/gds/resonator.gds

$(BUILD)/gds/resonator.gds: layout/resonator.tcl layout/extblock.py
	@mkdir -p $(BUILD)/layout $(@D)
	rm -f $(BUILD)/layout/*.mag $(BUILD)/layout/resonator.gds $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/resonator.tcl > magic.log 2>&1 < /dev/null
	test -s $(BUILD)/layout/resonator.gds
	$(PYTHON) layout/extblock.py $(BUILD)/layout/resonator.gds $@
