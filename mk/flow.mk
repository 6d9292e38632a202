# ==============================================================================
# flow.mk    Decoder through the kit's OpenROAD flow
# ==============================================================================

BUILD      ?= build
FLOW_WORK  ?= $(BUILD)/flow
FLOW_CORES ?= 2
FLOW_WORK_DIR = $(abspath $(FLOW_WORK))
FLOW_ORFS     = $(FLOW_WORK_DIR)/orfs
FLOW_RESULTS  = $(FLOW_ORFS)/results/ihp-sg13g2/rf_decoder/base
FLOW_LIB_DIR  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
FLOW_LIB_slow = $(FLOW_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
FLOW_LIB_fast = $(FLOW_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

.PHONY: flow

flow: $(FLOW_WORK_DIR)/slack_slow.rpt $(FLOW_WORK_DIR)/slack_fast.rpt

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
# ORFS runs from its own work folder, because its extraction writes into the
# current directory. The folder is emptied first, because ORFS's stages do not
# depend on its configuration and would otherwise be kept after a change.

$(FLOW_RESULTS)/6_final.odb: rtl/rf_decoder.sv flow/config.mk flow/rf_decoder.sdc flow/make_tracks.tcl flow/fastroute.tcl
	@test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(FLOW_ORFS)
	mkdir -p $(FLOW_ORFS)
	cd $(FLOW_ORFS) && $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(FLOW_ORFS) \
		FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(FLOW_CORES) finish > $(FLOW_WORK_DIR)/flow.log 2>&1 \
		|| { tail -n 20 $(FLOW_WORK_DIR)/flow.log >&2; exit 1; }
	test -s $@

# ------------------------------------------------------------------------------
# Slack with one corner loaded
# ------------------------------------------------------------------------------

$(FLOW_WORK_DIR)/slack_%.rpt: $(FLOW_RESULTS)/6_final.odb flow/slack.tcl
	@test -n "$(FLOW_LIB_$*)" || { echo "flow: no Liberty view for corner $*" >&2; exit 1; }
	rm -f $@
	CORNER=$* LIBERTY=$(FLOW_LIB_$*) \
		DESIGN_ODB=$< DESIGN_SPEF=$(FLOW_RESULTS)/6_final.spef SDC=$(abspath flow/rf_decoder.sdc) REPORT=$@ \
		openroad -no_init -no_splash -threads 1 -exit flow/slack.tcl > $(FLOW_WORK_DIR)/slack_$*.log 2>&1 \
		|| { tail -n 20 $(FLOW_WORK_DIR)/slack_$*.log >&2; exit 1; }
	test -s $@
