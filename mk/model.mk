# ----------------------------------------------------------------------------
# model.mk : logic bench and searches of the canmatch model
# ----------------------------------------------------------------------------

LOGIC_PLANT  := $(BUILD)/logic/plant
MODEL_PARAMS ?= tests/cases/model_params_tt.txt
MODEL_WORDS  ?= $(BUILD)/model_search/words.txt
MODEL_KEY    ?= 3C3C
MODEL_CODE   ?=

.PHONY: logic-bench logic-plant model-search

# ----------------------------------------------------------------------------
# Logic bench
# ----------------------------------------------------------------------------

logic-bench:
	bash rtl/tb/logic_test.sh

# The copy of the tree drops the guard step from cal_search, so the bench
# passes only when it counts one or more failed checks.
logic-plant:
	@rm -rf $(LOGIC_PLANT)
	@mkdir -p $(LOGIC_PLANT)
	rsync -a --exclude /build --exclude /.git ./ $(LOGIC_PLANT)/
	cd $(LOGIC_PLANT) && patch -p1 < $(abspath tests/faults/logic_guard_step.patch)
	SIGNOFF_DIR=$(abspath $(LOGIC_PLANT))/build/logic bash $(LOGIC_PLANT)/rtl/tb/logic_test.sh > $(LOGIC_PLANT)/run.log 2>&1 || true
	@grep -E '^failures = [1-9][0-9]*$$' $(LOGIC_PLANT)/run.log \
	  || { tail -n 5 $(LOGIC_PLANT)/run.log; echo "logic-plant: the planted fault was not caught"; exit 1; }

# ----------------------------------------------------------------------------
# Model search
# ----------------------------------------------------------------------------

# words of the pattern bench, word 0 first
$(BUILD)/model_search/words.txt: tests/cases/pattern.txt
	@mkdir -p $(@D)
	awk '$$1 == "write" { word[$$2] = $$3 } END { for (i = 0; i < 16; i++) print word[sprintf("%X", i)] }' $< > $@

model-search: $(MODEL_WORDS)
	bash rtl/tb/model_search.sh $(MODEL_PARAMS) $(MODEL_WORDS) $(MODEL_KEY) $(MODEL_CODE)
