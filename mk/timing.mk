# ----------------------------------------------------------------------------
# timing.mk : block benches of search control and calibration window
# ----------------------------------------------------------------------------

TIMING_SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

# corner          process  vdd    temp
TIMING_tt       := tt       1.20   27
TIMING_ss       := ss       1.08   -40
TIMING_ff       := ff       1.32   105
TIMING_sf       := sf       1.08   105
TIMING_fs       := fs       1.08   105
TIMING_ss_hot   := ss       1.08   105
TIMING_ff_cold  := ff       1.32   -40

TIMING_BENCHES   := search_ctrl laen_buffer cal_window
TIMING_CROSSINGS := ss_hot ff_cold

TIMING_CORNERS_search_ctrl := tt ss fs
TIMING_CORNERS_laen_buffer := tt ss fs
TIMING_CORNERS_cal_window  := tt ss ff sf fs

TIMING_INPUTS_search_ctrl := $(BUILD)/netlist/search_ctrl.spice $(BUILD)/netlist/laen_buffer.spice
TIMING_INPUTS_laen_buffer := $(BUILD)/netlist/laen_buffer.spice
TIMING_INPUTS_cal_window  := $(BUILD)/netlist/search_ctrl.spice $(BUILD)/netlist/laen_buffer.spice \
                             netlist/cal_window.spice

# ----------------------------------------------------------------------------
# One run folder per bench and corner
# ----------------------------------------------------------------------------

# A failed measure leaves no figure, so a run without every figure fails.
define timing_run
$(BUILD)/blocks/$(1)/$(2)/figures.txt: benches/blocks/$(1).sp $(TIMING_INPUTS_$(1)) mk/timing.mk
	@rm -rf $$(@D) && mkdir -p $$(@D)
	@cp $(TIMING_SPICEINIT) $$(@D)/.spiceinit
	@cp benches/blocks/$(1).sp $(TIMING_INPUTS_$(1)) $$(@D)/
	@printf '%s\n' '* corner $(2)' \
	  '.lib cornerMOSlv.lib mos_$(word 1,$(TIMING_$(2)))' \
	  '.param vdd=$(word 2,$(TIMING_$(2)))' \
	  '.temp $(word 3,$(TIMING_$(2)))' \
	  '.options method=gear reltol=1e-4' > $$(@D)/corner.spice
	@echo "ngspice $(1) $(2)"
	@cd $$(@D) && ngspice -b $(1).sp > run.log 2>&1 || { echo "ngspice failed, see $$(@D)/run.log"; exit 1; }
	@! grep -qiE 'error|failed' $$(@D)/run.log || { grep -iE 'error|failed' $$(@D)/run.log; exit 1; }
	@grep -E '^[a-z_]+ = ' $$(@D)/run.log > $$@.tmp
	@test -s $$@.tmp || { echo "no figures in $$(@D)/run.log"; exit 1; }
	@mv $$@.tmp $$@
endef

$(foreach bench,$(TIMING_BENCHES),\
  $(foreach corner,tt ss ff sf fs $(TIMING_CROSSINGS),\
    $(eval $(call timing_run,$(bench),$(corner)))))

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

TIMING_FIGURES = $(foreach corner,$(2),$(BUILD)/blocks/$(1)/$(corner)/figures.txt)

.PHONY: block-search_ctrl block-laen_buffer block-cal_window crossings-timing

block-search_ctrl: $(call TIMING_FIGURES,search_ctrl,$(TIMING_CORNERS_search_ctrl))
	@for file in $^; do echo "== $$file"; cat $$file; done

block-laen_buffer: $(call TIMING_FIGURES,laen_buffer,$(TIMING_CORNERS_laen_buffer))
	@for file in $^; do echo "== $$file"; cat $$file; done

block-cal_window: $(call TIMING_FIGURES,cal_window,$(TIMING_CORNERS_cal_window))
	@for file in $^; do echo "== $$file"; cat $$file; done

# Slow at heat and fast at cold, run outside CI before the corners close
crossings-timing: $(foreach bench,$(TIMING_BENCHES),$(call TIMING_FIGURES,$(bench),$(TIMING_CROSSINGS)))
	@for file in $^; do echo "== $$file"; cat $$file; done
