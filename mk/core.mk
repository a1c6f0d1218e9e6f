# ----------------------------------------------------------------------------
# core.mk : one-row energy bench of the match-line core
# ----------------------------------------------------------------------------

CORE_CELLS     := cam_cell replica_cell ml_sense baseline_sense laen_buffer
CORE_INPUTS    := netlist/ml_core.spice netlist/cam_row.spice \
                  netlist/replica_row.spice netlist/baseline_row.spice \
                  $(foreach cell,$(CORE_CELLS),$(BUILD)/netlist/$(cell).spice)

.PHONY: block-row_energy

$(foreach corner,tt ss ff sf fs,$(eval $(call block_run,row_energy,$(corner),$(CORE_INPUTS))))

block-row_energy: $(call BLOCK_FIGURES,row_energy,tt ss ff sf fs)
	@for corner in tt ss ff sf fs; do echo "== $$corner"; cat $(BUILD)/blocks/row_energy/$$corner/figures.txt; done
