# ----------------------------------------------------------------------------
# macro.mk : whole-macro runs for mode changes, drift and se limits
# ----------------------------------------------------------------------------

# every leaf cell but the baseline row's sense stage, included through cells.spice
MACRO_CELLS  := $(filter-out baseline_sense,$(LEAF_CELLS))
MACRO_INPUTS := benches/blocks/macro_harness.spice $(BUILD)/netlist/ml_core.spice netlist/cam_row.spice \
                netlist/replica_row.spice netlist/cal_window.spice netlist/canmatch_analog.spice \
                $(foreach cell,$(MACRO_CELLS),$(BUILD)/netlist/$(cell).spice)
MACRO_SEQUENCE := canmatch/sequence.py canmatch/cases.py canmatch/icdata.py

# se high and low times of the limit runs, ns
SE_HIGH ?= 2.5
SE_LOW  ?= 2.5

# time allowed for a calibration after reset release, ns
CALIBRATION_NS ?= 44

# ----------------------------------------------------------------------------
# One run folder per bench and corner
# ----------------------------------------------------------------------------

# macro_run NAME, CORNER, DECK, PLAN, CASE, PLAN OPTIONS, CODE RUN, EXTRA INPUTS,
# CORNER LINES: the deck runs in build/macro/NAME/CORNER with its sources made
# from the case, the code found in build/macro/CODE RUN where one is named
# (code/CORNER for most), any more lines of corner.spice, the clamp bias
# starting at its settled level, and canmatch.macro_runs prints the results
# (none for the runs of macro_code, which find a code).
define macro_run
$(BUILD)/macro/$(1)/$(2)/figures.txt: benches/blocks/$(3).sp $(MACRO_INPUTS) $(8) $(MACRO_SEQUENCE) \
    canmatch/macro_runs.py $(5) mk/macro.mk mk/blocks.mk benches/blocks/bias_level.sp \
    $(if $(7),$(BUILD)/macro/$(if $(findstring /,$(7)),$(7),code/$(7))/code.spice)
	@rm -rf $$(@D) && mkdir -p $$(@D)
	@cp $(BLOCK_SPICEINIT) $$(@D)/.spiceinit
	@echo 'set num_threads=1' >> $$(@D)/.spiceinit
	@cp benches/blocks/$(3).sp $(MACRO_INPUTS) $(8) $$(@D)/
	@$(if $(7),cp $(BUILD)/macro/$(if $(findstring /,$(7)),$(7),code/$(7))/code.spice $$(@D)/)
	@printf '.include %s.spice\n' $(MACRO_CELLS) > $$(@D)/cells.spice
	@ln -s $(CURDIR) '$$(@D)/$$$$ROOT'
	@$(PYTHON) -m canmatch.sequence $(4) $(5) $$(@D)/sources.spice $(6)
	@printf '%s\n' $(call block_corner_lines,$(2)) $(9) > $$(@D)/corner.spice
	@$(call bias_level,$$(@D))
	@echo "ngspice $(3) $(1) $(2)"
	@cd $$(@D) && PDK=ihp-sg13g2 /usr/bin/time -f 'cpu_s = %U' -o cpu.txt \
	  ngspice -b $(3).sp > run.log 2>&1 || { echo "ngspice failed, see $$(@D)/run.log"; exit 1; }
	@! grep -qiE 'error|failed' $$(@D)/run.log || { grep -iE 'error|failed' $$(@D)/run.log | head; exit 1; }
	@$(if $(filter macro_code,$(3)),sed -nE 's/^([a-z0-9]+\.)?(smallest|code|fired|trials) += /\2 = /p' $$(@D)/run.log > $$@.tmp,\
	  $(PYTHON) -m canmatch.macro_runs $(4) $(5) --dir $$(@D) --vdd $(word 2,$(BLOCK_CORNER_$(2))) $(6) \
	  > $$(@D)/results.txt || { cat $$(@D)/results.txt; exit 1; }; grep -E '^[a-z0-9_]+ += ' $$(@D)/results.txt > $$@.tmp)
	@test -s $$@.tmp || { echo "no figures in $$(@D)"; exit 1; }
	@cat $$(@D)/cpu.txt >> $$@.tmp
	@mv $$@.tmp $$@
endef

# The code runs keep the code as a parameter for the runs that use it, and
# fail where no code fired.
$(BUILD)/macro/%/code.spice: $(BUILD)/macro/%/figures.txt
	@grep -qE '^fired += 1' $< || { echo "no code fired in $(<D)"; exit 1; }
	@awk '$$1 == "code" { printf ".param code=%d\n", $$3 }' $< > $@
	@test -s $@

MACRO_CODE_CORNERS := tt ss ff sf fs ss_hot $(foreach process,tt ss ff sf fs,$(process)_cold_high $(process)_hot_low)

$(foreach corner,$(MACRO_CODE_CORNERS),\
  $(eval $(call macro_run,code,$(corner),macro_code,idle,tests/cases/se_limits.txt,,,)))

# ----------------------------------------------------------------------------
# Mode changes
# ----------------------------------------------------------------------------

MODE_CORNERS := ss ff

# search_ctrl alone: we raised and dropped inside a search, and the re-arm
$(foreach corner,tt ss ff sf fs,\
  $(eval $(call block_run,search_ctrl_modes,$(corner),\
    $(BUILD)/netlist/search_ctrl.spice $(BUILD)/netlist/laen_buffer.spice)))

.PHONY: block-search_ctrl_modes

block-search_ctrl_modes: $(call BLOCK_FIGURES,search_ctrl_modes,tt ss ff sf fs)
	@for file in $^; do echo "== $$file"; cat $$file; done

$(foreach corner,$(MODE_CORNERS),\
  $(eval $(call macro_run,write_mode,$(corner),macro_search,write_mode,tests/cases/write_mode.txt,,$(corner),)))
$(foreach corner,$(MODE_CORNERS),\
  $(eval $(call macro_run,reset_mode,$(corner),macro_reset,reset_mode,tests/cases/reset_mode.txt,\
    --calibration $(CALIBRATION_NS),,netlist/cal_logic.spice $(COSIM_LIB))))

.PHONY: modes write-mode reset-mode

# A wrong result after the mode change, a changed word or an outcome that is
# neither of the defined ones fails the target.
MODE_FAILURE := ^((stored_)?errors += [1-9]|cut_outcome += -)

write-mode: $(foreach corner,$(MODE_CORNERS),$(BUILD)/macro/write_mode/$(corner)/figures.txt)
	@for corner in $(MODE_CORNERS); do echo "== write_mode $$corner"; \
	  cat $(BUILD)/macro/write_mode/$$corner/results.txt; done
	@! grep -HE '$(MODE_FAILURE)' $^

reset-mode: $(foreach corner,$(MODE_CORNERS),$(BUILD)/macro/reset_mode/$(corner)/figures.txt)
	@for corner in $(MODE_CORNERS); do echo "== reset_mode $$corner"; \
	  cat $(BUILD)/macro/reset_mode/$$corner/results.txt; done
	@! grep -HE '$(MODE_FAILURE)' $^

modes: block-search_ctrl_modes write-mode reset-mode

# ----------------------------------------------------------------------------
# Drift: code found at one end of the ranges, searches at the other
# ----------------------------------------------------------------------------

DRIFT_PROCESSES ?= tt ss ff sf fs

$(foreach process,tt ss ff sf fs,\
  $(eval $(call macro_run,drift,$(process)_hot_low,macro_search,drift,tests/cases/margin.txt,,$(process)_cold_high,))\
  $(eval $(call macro_run,drift,$(process)_cold_high,macro_search,drift,tests/cases/margin.txt,,$(process)_hot_low,)))

.PHONY: drift

drift: $(foreach process,$(DRIFT_PROCESSES),\
    $(BUILD)/macro/drift/$(process)_hot_low/figures.txt $(BUILD)/macro/drift/$(process)_cold_high/figures.txt)
	@for run in $(foreach process,$(DRIFT_PROCESSES),$(process)_cold_high $(process)_hot_low); do \
	  echo "== drift, searching at $$run"; cat $(BUILD)/macro/code/$$run/figures.txt; \
	  cat $(BUILD)/macro/drift/$$run/results.txt; done

# Part of the way: code found at 1.32 V and -40 C, searches with the supply
# lowered alone (cold_low), the temperature raised alone (hot_high) and both
# moved half way (mid)
DRIFT_AXIS_PROCESSES ?= ss
DRIFT_AXES := cold_low hot_high mid

$(foreach process,tt ss ff sf fs,$(foreach axis,$(DRIFT_AXES),\
  $(eval $(call macro_run,drift,$(process)_$(axis),macro_search,drift,tests/cases/margin.txt,,$(process)_cold_high,))))

.PHONY: drift-axes

drift-axes: $(foreach process,$(DRIFT_AXIS_PROCESSES),$(foreach axis,$(DRIFT_AXES),\
    $(BUILD)/macro/drift/$(process)_$(axis)/figures.txt))
	@for run in $(foreach process,$(DRIFT_AXIS_PROCESSES),$(addprefix $(process)_,$(DRIFT_AXES))); do \
	  echo "== drift, code from 1.32 V and -40 C, searching at $$run"; \
	  cat $(BUILD)/macro/drift/$$run/results.txt; done

# ----------------------------------------------------------------------------
# se high and low limits
# ----------------------------------------------------------------------------

SE_LIMIT_CORNERS ?= ss fs tt ff sf

$(foreach corner,tt ss ff sf fs,\
  $(eval $(call macro_run,se_limits,$(corner),macro_search,se_limits,tests/cases/se_limits.txt,\
    --high $(SE_HIGH) --low $(SE_LOW),$(corner),)))

.PHONY: se-limits

se-limits: $(foreach corner,$(SE_LIMIT_CORNERS),$(BUILD)/macro/se_limits/$(corner)/figures.txt)
	@for corner in $(SE_LIMIT_CORNERS); do echo "== se_limits $$corner"; \
	  cat $(BUILD)/macro/se_limits/$$corner/results.txt; done
	@! grep -hE '^(errors|stored_errors) += [1-9]' \
	  $(foreach corner,$(SE_LIMIT_CORNERS),$(BUILD)/macro/se_limits/$(corner)/figures.txt)
	@awk '$$1 == "t_search_ns" && $$3 > 3.0 { print FILENAME ": search delay " $$3 " ns"; late = 1 } \
	  END { exit late }' $(foreach corner,$(SE_LIMIT_CORNERS),$(BUILD)/macro/se_limits/$(corner)/figures.txt)

# The same searches at other se times, for finding a limit: for example
# make se-probe SE_LOW=2.0 SE_PROBE_CORNERS=ss
SE_PROBE_CORNERS ?= ss
SE_PROBE := h$(SE_HIGH)_l$(SE_LOW)

$(foreach corner,tt ss ff sf fs ss_hot,\
  $(eval BLOCK_CORNER_$(SE_PROBE)_$(corner) := $(BLOCK_CORNER_$(corner)))\
  $(eval $(call macro_run,se_probe,$(SE_PROBE)_$(corner),macro_search,se_limits,tests/cases/se_limits.txt,\
    --high $(SE_HIGH) --low $(SE_LOW),$(corner),)))

.PHONY: se-probe

se-probe: $(foreach corner,$(SE_PROBE_CORNERS),$(BUILD)/macro/se_probe/$(SE_PROBE)_$(corner)/figures.txt)
	@for corner in $(SE_PROBE_CORNERS); do echo "== se_probe $(SE_PROBE) $$corner"; \
	  cat $(BUILD)/macro/se_probe/$(SE_PROBE)_$$corner/results.txt; done
