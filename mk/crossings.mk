# ----------------------------------------------------------------------------
# crossings.mk : block benches at the crossings of the ranges
# ----------------------------------------------------------------------------

CROSSINGS        := ss ss_hot ff_cold ff_hot_low sf_cold fs_cold
CROSSING_BENCHES := sl_driver prio_enc wl_decoder bl_driver write \
                    search_ctrl laen_buffer cal_window

# This file is read before periphery.mk and timing.mk, so the inputs are
# listed here again rather than taken from their variables.
CROSSING_INPUTS_sl_driver   := $(BUILD)/netlist/sl_driver.spice
CROSSING_INPUTS_prio_enc    := $(BUILD)/netlist/prio_enc.spice
CROSSING_INPUTS_wl_decoder  := $(BUILD)/netlist/wl_decoder.spice
CROSSING_INPUTS_bl_driver   := $(BUILD)/netlist/bl_driver.spice
CROSSING_INPUTS_write       := $(BUILD)/netlist/wl_decoder.spice $(BUILD)/netlist/bl_driver.spice \
                               $(BUILD)/netlist/cam_cell.spice
CROSSING_INPUTS_search_ctrl := $(BUILD)/netlist/search_ctrl.spice $(BUILD)/netlist/laen_buffer.spice
CROSSING_INPUTS_laen_buffer := $(BUILD)/netlist/laen_buffer.spice
CROSSING_INPUTS_cal_window  := $(BUILD)/netlist/search_ctrl.spice $(BUILD)/netlist/laen_buffer.spice \
                               netlist/cal_window.spice

# ----------------------------------------------------------------------------
# Run folders not made by periphery.mk or timing.mk
# ----------------------------------------------------------------------------

# ss, ss_hot and ff_cold exist for every bench there, sf_cold for the write
$(foreach bench,$(CROSSING_BENCHES),\
  $(foreach corner,ff_hot_low fs_cold $(if $(filter write,$(bench)),,sf_cold),\
    $(eval $(call block_run,$(bench),$(corner),$(CROSSING_INPUTS_$(bench))))))

# ----------------------------------------------------------------------------
# Target
# ----------------------------------------------------------------------------

.PHONY: crossings

# Every figure is judged against its budget, and any miss fails the target
# after the whole table is printed.
crossings: $(foreach bench,$(CROSSING_BENCHES),$(call BLOCK_FIGURES,$(bench),$(CROSSINGS)))
	$(PYTHON) -m canmatch.crossings --build $(BUILD)/blocks \
	  --benches $(CROSSING_BENCHES) --corners $(CROSSINGS)
