# ----------------------------------------------------------------------------
# flow.mk : reset test and OpenROAD flow of cal_search
# ----------------------------------------------------------------------------

RESET_PLANT := $(BUILD)/reset/plant

.PHONY: reset-test reset-plant flow

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

reset-test:
	bash rtl/tb/reset_test.sh

# The planted copy leaves below out of the reset, so the first trial must put
# an unknown on code. The test passes only when it counts one or more.
reset-plant:
	@rm -rf $(RESET_PLANT)
	@mkdir -p $(RESET_PLANT)
	sed "/^ *below *<= '0;/d" rtl/cal_search.sv > $(RESET_PLANT)/cal_search.sv
	@! cmp -s rtl/cal_search.sv $(RESET_PLANT)/cal_search.sv || { echo "reset-plant: no reset of below to remove"; exit 1; }
	SIGNOFF_DIR=$(RESET_PLANT) bash rtl/tb/reset_test.sh $(RESET_PLANT)/cal_search.sv > $(RESET_PLANT)/run.log 2>&1 || true
	@grep -E '^unknown_outputs = [1-9][0-9]*$$' $(RESET_PLANT)/run.log \
	  || { tail -n 5 $(RESET_PLANT)/run.log; echo "reset-plant: the planted unknown was not caught"; exit 1; }

# ----------------------------------------------------------------------------
# Place and route
# ----------------------------------------------------------------------------

flow:
	bash flow/run.sh
