# ----------------------------------------------------------------------------
# core.mk : one-row energy bench of the match-line core
# ----------------------------------------------------------------------------

CORE_CELLS     := cam_cell replica_cell ml_sense ml_bias baseline_sense laen_buffer
CORE_INPUTS    := $(BUILD)/netlist/ml_core.spice netlist/cam_row.spice \
                  netlist/replica_row.spice netlist/baseline_row.spice \
                  $(foreach cell,$(CORE_CELLS),$(BUILD)/netlist/$(cell).spice)

.PHONY: block-row_energy

$(foreach corner,tt ss ff sf fs,$(eval $(call block_run,row_energy,$(corner),$(CORE_INPUTS))))

block-row_energy: $(call BLOCK_FIGURES,row_energy,tt ss ff sf fs)
	@for corner in tt ss ff sf fs; do echo "== $$corner"; cat $(BUILD)/blocks/row_energy/$$corner/figures.txt; done

# ----------------------------------------------------------------------------
# Clamp bias: start-up, hand-over, burst sag and kick
# ----------------------------------------------------------------------------

.PHONY: block-ml_bias
BIAS_INPUTS := $(BUILD)/netlist/ml_bias.spice

$(foreach corner,tt ss ff sf fs,$(eval $(call block_run,ml_bias,$(corner),$(BIAS_INPUTS))))

block-ml_bias: $(call BLOCK_FIGURES,ml_bias,tt ss ff sf fs)
	@for corner in tt ss ff sf fs; do echo "== $$corner"; cat $(BUILD)/blocks/ml_bias/$$corner/figures.txt; done

# ----------------------------------------------------------------------------
# Crossings of the supply and temperature ranges, outside CI
# ----------------------------------------------------------------------------

CORE_CROSSINGS := ss_hot ff_cold ff_hot_low sf_cold fs_cold

$(foreach corner,$(CORE_CROSSINGS),\
  $(eval $(call block_run,row_energy,$(corner),$(CORE_INPUTS)))\
  $(eval $(call block_run,ml_bias,$(corner),$(BIAS_INPUTS))))

.PHONY: crossings-core
crossings-core: $(call BLOCK_FIGURES,row_energy,$(CORE_CROSSINGS)) $(call BLOCK_FIGURES,ml_bias,$(CORE_CROSSINGS))
	@for corner in $(CORE_CROSSINGS); do echo "== $$corner"; \
	  grep -hE '^(code|fire_ps|lag_ps|row_ratio|miss_c1_share|miss_level|ml_peak|miss_sn|settle_ns|settle2_ns|handover_mv|sag_mv|kick_up_mv|i_bias_ua) ' \
	    $(BUILD)/blocks/row_energy/$$corner/figures.txt $(BUILD)/blocks/ml_bias/$$corner/figures.txt; done

# ----------------------------------------------------------------------------
# Clamp bias: hand-over step over 20 mismatch seeds at ss
# ----------------------------------------------------------------------------

BLOCK_CORNER_ss_mismatch := ss_mismatch 1.08 -40 wcs_mismatch

$(eval $(call block_run,ml_bias_mismatch,ss_mismatch,$(BIAS_INPUTS)))

.PHONY: block-ml_bias_mismatch
block-ml_bias_mismatch: $(call BLOCK_FIGURES,ml_bias_mismatch,ss_mismatch)
	@grep -E '^(handover|settled_step|repeat)' $<
