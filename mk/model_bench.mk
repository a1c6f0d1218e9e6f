# ----------------------------------------------------------------------------
# model_bench.mk : decks of the model bench and its runs at one corner
# ----------------------------------------------------------------------------

MODEL_DECKS  := benches/model/sweeps.sp benches/model/search.sp
MODEL_CORNER ?= tt

.PHONY: model-decks model-corner

# The decks are committed; this target writes them again from their generator.
model-decks:
	$(PYTHON) -m canmatch.model_decks benches/model

# one corner of the sign-off's model bench, for design work
model-corner: netlist layout
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER)

# ----------------------------------------------------------------------------
# Records too long for CI
# ----------------------------------------------------------------------------

# The model bench at both ends of the supply and temperature ranges at every
# process, then the model's calibration at each point and its search at every
# other point of the same process with the code frozen (drift after
# calibration). Each point is one full model bench, about 10 CPU minutes.
RECORD_PROCESSES ?= tt,ss,ff,sf,fs
RECORD_VDD       ?= 1.08,1.32
RECORD_TEMP      ?= -40,105
RECORD_CORES     ?= 4

.PHONY: model-records
model-records: netlist layout
	signoff sim $(CONFIG) model -j $(RECORD_CORES) --corner $(RECORD_PROCESSES) \
	  --at vdd=$(RECORD_VDD) --at temp=$(RECORD_TEMP) --out $(BUILD)/model_records/sim
	$(PYTHON) -m canmatch.model_records $(BUILD)/model_records/sim/spec/model/*/ \
	  --out $(BUILD)/model_records
