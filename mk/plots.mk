# ----------------------------------------------------------------------------
# plots.mk : datasheet plots of the model bench
# ----------------------------------------------------------------------------

PLOTS_MODEL_RUN    := $(BUILD)/plots_model
PLOTS_MODEL_CORNER := tt
PLOTS_VENV         := $(BUILD)/venv_plots
PLOTS_PYTHON       := $(PLOTS_VENV)/bin/python

.PHONY: plots-model
plots: plots-model

# ----------------------------------------------------------------------------
# Plotting environment
# ----------------------------------------------------------------------------

# The environment sees the system packages, so numpy comes from the machine
# image and pip adds matplotlib alone.
$(PLOTS_VENV)/installed:
	$(PYTHON) -m venv --system-site-packages $(PLOTS_VENV)
	$(PLOTS_PYTHON) -m pip install --quiet matplotlib
	@touch $@

# ----------------------------------------------------------------------------
# Model bench run and plots
# ----------------------------------------------------------------------------

# signoff sim nests the run folder under spec/, so the folder is found by its
# sweep data rather than named here.
plots-model: netlist layout $(PLOTS_VENV)/installed
	signoff sim $(CONFIG) model --corner $(PLOTS_MODEL_CORNER) --out $(PLOTS_MODEL_RUN)
	@data=$$(find $(PLOTS_MODEL_RUN) -name sweeps.dat | head -n 1); \
	  test -n "$$data" || { echo "plots-model: no sweeps.dat under $(PLOTS_MODEL_RUN)"; exit 1; }; \
	  echo "$(PLOTS_PYTHON) -m canmatch.plot_model $$(dirname $$data) --out doc/plots"; \
	  $(PLOTS_PYTHON) -m canmatch.plot_model $$(dirname $$data) --out doc/plots
