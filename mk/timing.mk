# ----------------------------------------------------------------------------
# timing.mk : block benches of search control and calibration window
# ----------------------------------------------------------------------------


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

$(foreach bench,$(TIMING_BENCHES),\
  $(foreach corner,tt ss ff sf fs $(TIMING_CROSSINGS),\
    $(eval $(call block_run,$(bench),$(corner),$(TIMING_INPUTS_$(bench))))))

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

.PHONY: block-search_ctrl block-laen_buffer block-cal_window crossings-timing

block-search_ctrl: $(call BLOCK_FIGURES,search_ctrl,$(TIMING_CORNERS_search_ctrl))
	@for file in $^; do echo "== $$file"; cat $$file; done

block-laen_buffer: $(call BLOCK_FIGURES,laen_buffer,$(TIMING_CORNERS_laen_buffer))
	@for file in $^; do echo "== $$file"; cat $$file; done

block-cal_window: $(call BLOCK_FIGURES,cal_window,$(TIMING_CORNERS_cal_window))
	@for file in $^; do echo "== $$file"; cat $$file; done

# Slow at heat and fast at cold, run outside CI before the corners close
crossings-timing: $(foreach bench,$(TIMING_BENCHES),$(call BLOCK_FIGURES,$(bench),$(TIMING_CROSSINGS)))
	@for file in $^; do echo "== $$file"; cat $$file; done
