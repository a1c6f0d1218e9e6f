# ----------------------------------------------------------------------------
# periphery.mk : block benches of the line drivers, decoder and encoder
# ----------------------------------------------------------------------------

PERIPHERY_BENCHES := sl_driver prio_enc wl_decoder bl_driver write
PERIPHERY_CORNERS := tt ss ff sf fs

PERIPHERY_CROSSINGS_sl_driver  := ss_hot ff_cold
PERIPHERY_CROSSINGS_prio_enc   := ss_hot ff_cold
PERIPHERY_CROSSINGS_wl_decoder := ss_hot ff_cold
PERIPHERY_CROSSINGS_bl_driver  := ss_hot ff_cold
PERIPHERY_CROSSINGS_write      := ss_hot ff_cold sf_cold

PERIPHERY_CELLS_sl_driver  := sl_driver
PERIPHERY_CELLS_prio_enc   := prio_enc
PERIPHERY_CELLS_wl_decoder := wl_decoder
PERIPHERY_CELLS_bl_driver  := bl_driver
PERIPHERY_CELLS_write      := wl_decoder bl_driver cam_cell

# ----------------------------------------------------------------------------
# One run folder per bench and corner
# ----------------------------------------------------------------------------

$(foreach bench,$(PERIPHERY_BENCHES),\
  $(foreach corner,$(PERIPHERY_CORNERS) $(PERIPHERY_CROSSINGS_$(bench)),\
    $(eval $(call block_run,$(bench),$(corner),$(foreach cell,$(PERIPHERY_CELLS_$(bench)),$(BUILD)/netlist/$(cell).spice)))))

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

.PHONY: block-sl_driver block-prio_enc block-wl_decoder block-bl_driver block-write \
        blocks-periphery crossings-periphery

block-sl_driver: $(call BLOCK_FIGURES,sl_driver,$(PERIPHERY_CORNERS))
	@for file in $^; do echo "== $$file"; cat $$file; done

block-prio_enc: $(call BLOCK_FIGURES,prio_enc,$(PERIPHERY_CORNERS))
	@for file in $^; do echo "== $$file"; cat $$file; done

block-wl_decoder: $(call BLOCK_FIGURES,wl_decoder,$(PERIPHERY_CORNERS))
	@for file in $^; do echo "== $$file"; cat $$file; done

block-write: $(call BLOCK_FIGURES,write,$(PERIPHERY_CORNERS))
	@for file in $^; do echo "== $$file"; cat $$file; done

# bit-line drivers alone, then the write through decoder, drivers and a cell
block-bl_driver: $(call BLOCK_FIGURES,bl_driver,$(PERIPHERY_CORNERS)) block-write
	@for file in $(filter %.txt,$^); do echo "== $$file"; cat $$file; done

blocks-periphery: block-sl_driver block-prio_enc block-wl_decoder block-bl_driver

# Slow at heat, fast at cold and the write at sf cold, run outside CI
crossings-periphery: $(foreach bench,$(PERIPHERY_BENCHES),\
    $(call BLOCK_FIGURES,$(bench),$(PERIPHERY_CROSSINGS_$(bench))))
	@for file in $^; do echo "== $$file"; cat $$file; done
