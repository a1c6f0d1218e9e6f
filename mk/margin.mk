# ----------------------------------------------------------------------------
# margin.mk : margin bench searches and its one-hit check
# ----------------------------------------------------------------------------

all: $(BUILD)/cases/margin_sources.spice

$(BUILD)/cases/margin_sources.spice: tests/cases/margin.txt canmatch/margin_plan.py canmatch/icdata.py canmatch/cases.py
	@mkdir -p $(@D)
	$(PYTHON) -m canmatch.margin_plan $< $@

# ----------------------------------------------------------------------------
# One-hit check, outside CI
# ----------------------------------------------------------------------------

# The sign-off bench reads every trip level in two slow searches, one for
# each word, less the rise of vb. This check runs the same samples with one
# slow search for each row and the other rows of its word held at ground, as
# in a search with one hit, in a copy of the tree so that the sign-off
# bench's own sources stay as they are.
ONE_HIT      := $(BUILD)/one_hit
ONE_HIT_TREE := $(ONE_HIT)/tree
ONE_HIT_SAMPLES ?= 2

.PHONY: margin-one-hit
margin-one-hit: all
	@rm -rf $(ONE_HIT) && mkdir -p $(ONE_HIT_TREE)/$(BUILD)
	@git ls-files -z | xargs -0 cp --parents -t $(ONE_HIT_TREE)
	@cp canmatch/*.py $(ONE_HIT_TREE)/canmatch/
	@cp -r $(BUILD)/netlist $(BUILD)/cases $(BUILD)/cosim $(ONE_HIT_TREE)/$(BUILD)/
	$(PYTHON) -m canmatch.margin_plan tests/cases/margin.txt $(ONE_HIT_TREE)/$(BUILD)/cases/margin_sources.spice --one-hit
	-signoff sim $(CONFIG) margin --corner ss --samples $(ONE_HIT_SAMPLES) --out $(abspath $(ONE_HIT))/word > $(ONE_HIT)/word.log
	-cd $(ONE_HIT_TREE) && signoff sim $(CONFIG) margin --corner ss --samples $(ONE_HIT_SAMPLES) \
	  --out $(abspath $(ONE_HIT))/single > $(abspath $(ONE_HIT))/single.log
	@for sample in $$(seq 1 $(ONE_HIT_SAMPLES)); do for form in word single; do \
	  post=$(ONE_HIT)/$$form/spec/margin/ss_sample_$$sample/post.log; \
	  grep -q '^miss_margin_mv = ' $$post 2>/dev/null || { echo "no figures in $$post"; exit 1; }; \
	  printf 'sample %-3s %-7s' $$sample $$form; \
	  grep -hE '^(code|threshold_min_v|miss_margin_mv|slow_lift_mv|le_margin_ps) = ' $$post | tr '\n' ' '; echo; \
	done; done
