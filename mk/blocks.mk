# ----------------------------------------------------------------------------
# blocks.mk : corners and run rule of the block benches
# ----------------------------------------------------------------------------

BLOCK_SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

# corner                    process  vdd    temp   passives
BLOCK_CORNER_tt          := tt       1.20   27
BLOCK_CORNER_ss          := ss       1.08   -40    wcs
BLOCK_CORNER_ff          := ff       1.32   105    bcs
BLOCK_CORNER_sf          := sf       1.08   105
BLOCK_CORNER_fs          := fs       1.08   105

# crossings of the supply and temperature ranges, run outside CI
BLOCK_CORNER_ss_hot      := ss       1.08   105
BLOCK_CORNER_ff_cold     := ff       1.32   -40
BLOCK_CORNER_ff_hot_low  := ff       1.08   105
BLOCK_CORNER_sf_cold     := sf       1.08   -40
BLOCK_CORNER_fs_cold     := fs       1.08   -40

# ends of the ranges for the drift runs, the two corners between them and
# the middle of both ranges
$(foreach process,tt ss ff sf fs,\
  $(eval BLOCK_CORNER_$(process)_cold_high := $(process) 1.32 -40)\
  $(eval BLOCK_CORNER_$(process)_hot_low   := $(process) 1.08 105)\
  $(eval BLOCK_CORNER_$(process)_cold_low  := $(process) 1.08 -40)\
  $(eval BLOCK_CORNER_$(process)_hot_high  := $(process) 1.32 105)\
  $(eval BLOCK_CORNER_$(process)_mid       := $(process) 1.20 32.5))

# ----------------------------------------------------------------------------
# One run folder per bench and corner
# ----------------------------------------------------------------------------

# block_corner_lines CORNER: models, supply and temperature of a corner, as
# quoted lines for printf
block_corner_lines = '* corner $(1)' \
  '.lib cornerMOSlv.lib mos_$(word 1,$(BLOCK_CORNER_$(1)))' \
  '.lib cornerRES.lib res_$(or $(word 4,$(BLOCK_CORNER_$(1))),typ)' \
  '.lib cornerCAP.lib cap_$(or $(word 4,$(BLOCK_CORNER_$(1))),typ)' \
  '.param vdd=$(word 2,$(BLOCK_CORNER_$(1)))' \
  '.temp $(word 3,$(BLOCK_CORNER_$(1)))' \
  '.options method=gear reltol=1e-4'

# bias_level FOLDER: the level that the clamp bias settles to at the folder's
# corner, from an operating point of the bias alone, as vb_start in
# bias_level.spice. Benches without mismatch start vb there.
bias_level = cp benches/blocks/bias_level.sp $(1)/ && cd $(1) && PDK=ihp-sg13g2 ngspice -b bias_level.sp \
  > bias_level.log 2>&1 && awk '$$$$1 == "vb_level" { printf ".param vb_start=%s\n", $$$$3 }' bias_level.log \
  > bias_level.spice && test -s bias_level.spice || { echo "no bias level in $(1)"; exit 1; }
BIAS_LEVEL_BENCHES := row_energy

# block_run BENCH, CORNER, INPUTS: the deck and its inputs are copied into
# build/blocks/BENCH/CORNER, and the figures it prints go to figures.txt. A
# failed measure leaves no figure and prints 'failed', so such a run fails.
define block_run
$(BUILD)/blocks/$(1)/$(2)/figures.txt: benches/blocks/$(1).sp $(3) mk/blocks.mk
	@rm -rf $$(@D) && mkdir -p $$(@D)
	@cp $(BLOCK_SPICEINIT) $$(@D)/.spiceinit
	@echo 'set num_threads=1' >> $$(@D)/.spiceinit
	@cp benches/blocks/$(1).sp $(3) $$(@D)/
	@printf '%s\n' $(call block_corner_lines,$(2)) > $$(@D)/corner.spice
	@$(if $(filter $(1),$(BIAS_LEVEL_BENCHES)),$(call bias_level,$$(@D)))
	@echo "ngspice $(1) $(2)"
	@cd $$(@D) && PDK=ihp-sg13g2 ngspice -b $(1).sp > run.log 2>&1 || { echo "ngspice failed, see $$(@D)/run.log"; exit 1; }
	@! grep -qiE 'error|failed' $$(@D)/run.log || { grep -iE 'error|failed' $$(@D)/run.log; exit 1; }
	@grep -E '^[a-z0-9_]+ += ' $$(@D)/run.log > $$@.tmp
	@test -s $$@.tmp || { echo "no figures in $$(@D)/run.log"; exit 1; }
	@mv $$@.tmp $$@
endef

BLOCK_FIGURES = $(foreach corner,$(2),$(BUILD)/blocks/$(1)/$(corner)/figures.txt)
