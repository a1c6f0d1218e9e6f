# ----------------------------------------------------------------------------
# macro_clock.mk : calibration at the limits of the bench clock
# ----------------------------------------------------------------------------

# Clock periods during calibration, ns. The window is one period, so a
# slower clock would let a weaker code pass than the 2.0 ns rule allows, and
# 500 MHz is the least frequency.
CLOCK_PERIOD_slow := 2.0
CLOCK_PERIOD_fast := 1.905

CLOCK_LIMITS  ?= slow fast
CLOCK_CORNERS ?= ss_hot ss ff

# clock_runs CLOCK, CORNER: the code found by the window at the period of
# CLOCK, then six back-to-back searches of the se limit case at 200 MHz at
# that code. A run where no code fired fails.
define clock_runs
$(call macro_run,clock_code,$(1)_$(2),macro_code,idle,tests/cases/se_limits.txt,,,,'.param clock_period=$(CLOCK_PERIOD_$(1))n')
$(call macro_run,clock_search,$(1)_$(2),macro_search,se_limits,tests/cases/se_limits.txt,,clock_code/$(1)_$(2),)
endef

$(foreach clock,slow fast,$(foreach corner,tt ss ff sf fs ss_hot ff_cold,\
  $(eval BLOCK_CORNER_$(clock)_$(corner) := $(BLOCK_CORNER_$(corner)))\
  $(eval $(call clock_runs,$(clock),$(corner)))))

# ----------------------------------------------------------------------------
# Target
# ----------------------------------------------------------------------------

CLOCK_RUNS := $(foreach clock,$(CLOCK_LIMITS),$(addprefix $(clock)_,$(CLOCK_CORNERS)))

.PHONY: clock-limits

# A wrong result, a changed word or a search over 3.0 ns fails the target.
clock-limits: $(foreach run,$(CLOCK_RUNS),$(BUILD)/macro/clock_search/$(run)/figures.txt)
	@for run in $(CLOCK_RUNS); do echo "== clock $$run"; \
	  cat $(BUILD)/macro/clock_code/$$run/figures.txt; \
	  cat $(BUILD)/macro/clock_search/$$run/results.txt; done
	@! grep -HE '^(errors|stored_errors) += [1-9]' $^
	@awk '$$1 == "t_search_ns" && $$3 > 3.0 { print FILENAME ": search delay " $$3 " ns"; late = 1 } \
	  END { exit late }' $^
