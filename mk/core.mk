# ----------------------------------------------------------------------------
# core.mk : one-row energy bench of the match-line core
# ----------------------------------------------------------------------------

CORE_SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
CORE_CELLS     := cam_cell replica_cell ml_sense baseline_sense laen_buffer
CORE_LEVELS    := netlist/ml_core.spice netlist/cam_row.spice \
                  netlist/replica_row.spice netlist/baseline_row.spice

# corner        process  vdd    temp
CORE_tt      := tt       1.20   27
CORE_ss      := ss       1.08   -40
CORE_ff      := ff       1.32   105
CORE_sf      := sf       1.08   105
CORE_fs      := fs       1.08   105

.PHONY: block-row_energy

define core_run
$(BUILD)/blocks/row_energy/$(1)/figures.txt: benches/blocks/row_energy.sp $(CORE_LEVELS) \
    $(foreach cell,$(CORE_CELLS),$(BUILD)/netlist/$(cell).spice) mk/core.mk
	@rm -rf $$(@D) && mkdir -p $$(@D)
	@cp $(CORE_SPICEINIT) $$(@D)/.spiceinit
	@echo 'set num_threads=1' >> $$(@D)/.spiceinit
	@cp benches/blocks/row_energy.sp $(CORE_LEVELS) \
	  $(foreach cell,$(CORE_CELLS),$(BUILD)/netlist/$(cell).spice) $$(@D)/
	@printf '%s\n' '* corner $(1)' \
	  '.lib cornerMOSlv.lib mos_$(word 1,$(CORE_$(1)))' \
	  '.param vdd=$(word 2,$(CORE_$(1)))' \
	  '.temp $(word 3,$(CORE_$(1)))' \
	  '.options method=gear reltol=1e-4' > $$(@D)/corner.spice
	@echo "ngspice row_energy $(1)"
	@cd $$(@D) && PDK=ihp-sg13g2 ngspice -b row_energy.sp > run.log 2>&1 || { echo "ngspice failed, see $$(@D)/run.log"; exit 1; }
	@! grep -qiE 'error|failed' $$(@D)/run.log || { grep -iE 'error|failed' $$(@D)/run.log; exit 1; }
	@grep -E '^[a-z0-9_]+ += ' $$(@D)/run.log > $$@.tmp
	@test $$$$(wc -l < $$@.tmp) -ge 11 || { echo "figures missing in $$(@D)/run.log"; exit 1; }
	@mv $$@.tmp $$@
endef

$(foreach corner,tt ss ff sf fs,$(eval $(call core_run,$(corner))))

block-row_energy: $(foreach corner,tt ss ff sf fs,$(BUILD)/blocks/row_energy/$(corner)/figures.txt)
	@for corner in tt ss ff sf fs; do echo "== $$corner"; cat $(BUILD)/blocks/row_energy/$$corner/figures.txt; done
