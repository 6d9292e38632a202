# ==============================================================================
# layout.mk    Resonator section netlist and layout
# ==============================================================================

BUILD ?= build
SECTION_LEAVES = active_inductor neg_gm cm_loop

SCHEMATIC_NAMES = resonator active_inductor neg_gm cm_loop boltpass
RENAME = sed -E 's/\<($(subst $(space),|,$(SCHEMATIC_NAMES)))\>/\1_sch/g'
space := $(subst ,, )

.PHONY: section

section: $(BUILD)/spice/resonator.spice $(BUILD)/spice/leaves_sch.spice \
	$(BUILD)/spice/resonator_sch.spice $(BUILD)/spice/boltpass_sch.spice

# The section's schematic for LVS and for the filter: its level and its leaves.
$(BUILD)/spice/resonator.spice: spice/resonator.spice $(SECTION_LEAVES:%=$(BUILD)/xschem/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@

# The section and cmloop benches read device operating points and break loops
# inside the section, which the extracted netlist does not allow. They run
# these copies of the schematic under names of their own (suffix _sch), which
# the sign-off leaves in place whether the section is drawn or not.
$(BUILD)/spice/leaves_sch.spice: $(SECTION_LEAVES:%=$(BUILD)/xschem/%.spice)
	@mkdir -p $(@D)
	cat $^ | $(RENAME) > $@

$(BUILD)/spice/resonator_sch.spice: spice/resonator.spice
	@mkdir -p $(@D)
	$(RENAME) $< > $@

$(BUILD)/spice/boltpass_sch.spice: spice/boltpass.spice
	@mkdir -p $(@D)
	$(RENAME) $< > $@

# ------------------------------------------------------------------------------
# Section layout
# ------------------------------------------------------------------------------
# Magic draws the section from its script; the kit's EXTBlock is then added
# over each rppd, which Magic leaves out of its GDS.

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: $(BUILD)/gds/resonator.gds

$(BUILD)/gds/resonator.gds: layout/resonator.tcl layout/extblock.py | $(BUILD)/venv/.done
	@mkdir -p $(BUILD)/layout $(@D)
	rm -f $(BUILD)/layout/*.mag $(BUILD)/layout/resonator.gds $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/resonator.tcl > magic.log 2>&1 < /dev/null
	test -s $(BUILD)/layout/resonator.gds
	$(PYTHON) layout/extblock.py $(BUILD)/layout/resonator.gds $@
