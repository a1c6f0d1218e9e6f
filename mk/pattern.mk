# ----------------------------------------------------------------------------
# pattern.mk : stimulus of the pattern bench
# ----------------------------------------------------------------------------

CASES := $(BUILD)/cases

all: $(CASES)/pattern_sources.spice

$(CASES)/pattern_sources.spice: tests/cases/pattern.txt canmatch/schedule.py canmatch/cases.py
	@mkdir -p $(@D)
	$(PYTHON) -m canmatch.schedule $< $@

pattern: all
	signoff sim $(CONFIG) pattern --corner tt
