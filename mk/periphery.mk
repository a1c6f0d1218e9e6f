# ----------------------------------------------------------------------------
# periphery.mk : block benches of the line drivers, decoder and encoder
# ----------------------------------------------------------------------------

PERIPHERY_SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

# corner             process  vdd    temp
PERIPHERY_tt       := tt       1.20   27
PERIPHERY_ss       := ss       1.08   -40
PERIPHERY_ff       := ff       1.32   105
PERIPHERY_sf       := sf       1.08   105
PERIPHERY_fs       := fs       1.08   105
PERIPHERY_ss_hot   := ss       1.08   105
PERIPHERY_ff_cold  := ff       1.32   -40
PERIPHERY_sf_cold  := sf       1.08   -40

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

# PDK is set on the command line because a PDK left in the environment
# survives the Makefile's conditional export and points ngspice at no models.
define periphery_run
$(BUILD)/blocks/$(1)/$(2)/figures.txt: benches/blocks/$(1).sp \
    $(foreach cell,$(PERIPHERY_CELLS_$(1)),$(BUILD)/netlist/$(cell).spice) mk/periphery.mk
	@rm -rf $$(@D) && mkdir -p $$(@D)
	@cp $(PERIPHERY_SPICEINIT) $$(@D)/.spiceinit
	@cp benches/blocks/$(1).sp $(foreach cell,$(PERIPHERY_CELLS_$(1)),$(BUILD)/netlist/$(cell).spice) $$(@D)/
	@printf '%s\n' '* corner $(2)' \
	  '.lib cornerMOSlv.lib mos_$(word 1,$(PERIPHERY_$(2)))' \
	  '.param vdd=$(word 2,$(PERIPHERY_$(2)))' \
	  '.temp $(word 3,$(PERIPHERY_$(2)))' \
	  '.options method=gear reltol=1e-4' > $$(@D)/corner.spice
	@echo "ngspice $(1) $(2)"
	@cd $$(@D) && PDK=ihp-sg13g2 ngspice -b $(1).sp > run.log 2>&1 || { echo "ngspice failed, see $$(@D)/run.log"; exit 1; }
	@! grep -qiE 'error|failed' $$(@D)/run.log || { grep -iE 'error|failed' $$(@D)/run.log; exit 1; }
	@grep -E '^[a-z0-9_]+ = ' $$(@D)/run.log > $$@.tmp
	@test -s $$@.tmp || { echo "no figures in $$(@D)/run.log"; exit 1; }
	@mv $$@.tmp $$@
endef

$(foreach bench,$(PERIPHERY_BENCHES),\
  $(foreach corner,$(PERIPHERY_CORNERS) $(PERIPHERY_CROSSINGS_$(bench)),\
    $(eval $(call periphery_run,$(bench),$(corner)))))

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

PERIPHERY_FIGURES = $(foreach corner,$(2),$(BUILD)/blocks/$(1)/$(corner)/figures.txt)

.PHONY: block-sl_driver block-prio_enc block-wl_decoder block-bl_driver block-write \
        blocks-periphery crossings-periphery

block-sl_driver: $(call PERIPHERY_FIGURES,sl_driver,$(PERIPHERY_CORNERS))
	@for file in $^; do echo "== $$file"; cat $$file; done

block-prio_enc: $(call PERIPHERY_FIGURES,prio_enc,$(PERIPHERY_CORNERS))
	@for file in $^; do echo "== $$file"; cat $$file; done

block-wl_decoder: $(call PERIPHERY_FIGURES,wl_decoder,$(PERIPHERY_CORNERS))
	@for file in $^; do echo "== $$file"; cat $$file; done

block-write: $(call PERIPHERY_FIGURES,write,$(PERIPHERY_CORNERS))
	@for file in $^; do echo "== $$file"; cat $$file; done

# bit-line drivers alone, then the write through decoder, drivers and a cell
block-bl_driver: $(call PERIPHERY_FIGURES,bl_driver,$(PERIPHERY_CORNERS)) block-write
	@for file in $(filter %.txt,$^); do echo "== $$file"; cat $$file; done

blocks-periphery: block-sl_driver block-prio_enc block-wl_decoder block-bl_driver

# Slow at heat, fast at cold and the write at sf cold, run outside CI
crossings-periphery: $(foreach bench,$(PERIPHERY_BENCHES),\
    $(call PERIPHERY_FIGURES,$(bench),$(PERIPHERY_CROSSINGS_$(bench))))
	@for file in $^; do echo "== $$file"; cat $$file; done
