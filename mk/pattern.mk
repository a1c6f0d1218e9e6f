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

# ----------------------------------------------------------------------------
# Stored words of the array benches
# ----------------------------------------------------------------------------

all: $(CASES)/energy_data.spice $(CASES)/margin_data.spice

$(CASES)/energy_data.spice: tests/cases/energy.txt canmatch/icdata.py canmatch/cases.py
	@mkdir -p $(@D)
	$(PYTHON) -m canmatch.icdata $< $@ --cam xrow --base xbrow

$(CASES)/margin_data.spice: tests/cases/margin.txt canmatch/icdata.py canmatch/cases.py
	@mkdir -p $(@D)
	$(PYTHON) -m canmatch.icdata $< $@ --cam xmacro.xrow
