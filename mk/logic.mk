# ----------------------------------------------------------------------------
# logic.mk : calibration logic, co-simulation library and block bench
# ----------------------------------------------------------------------------

COSIM_RTL  := rtl/cal_search.sv rtl/cal_search_cosim.sv
COSIM_LIB  := $(BUILD)/cosim/cal_search_cosim.so
COSIM_WORK := $(BUILD)/cosim/cal_search_cosim.work
NGSPICE    ?= ngspice
NGSPICEINIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

.PHONY: cosim block-cal_logic
all: cosim

# ----------------------------------------------------------------------------
# Verilator library for d_cosim
# ----------------------------------------------------------------------------

cosim: $(COSIM_LIB)

# vlnggen names its output after the first .v file and ignores .sv, so the
# library comes out as .so and is renamed here.
$(COSIM_LIB): $(COSIM_RTL)
	@rm -rf $(COSIM_WORK)
	@mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && $(NGSPICE) vlnggen -- -Wall --top-module cal_search_cosim \
	  $(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1
	@test -f $(COSIM_WORK)/.so || { cat $(COSIM_WORK)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(COSIM_WORK)/.so $@

# ----------------------------------------------------------------------------
# Block bench
# ----------------------------------------------------------------------------

# The deck names the library under $ROOT, which signoff expands. A plain run
# gets the same path through a link of that name in its folder.
block-cal_logic: $(COSIM_LIB)
	@rm -rf $(BUILD)/blocks/cal_logic/tt
	@mkdir -p $(BUILD)/blocks/cal_logic/tt
	cp $(NGSPICEINIT) $(BUILD)/blocks/cal_logic/tt/.spiceinit
	echo 'set num_threads=1' >> $(BUILD)/blocks/cal_logic/tt/.spiceinit
	ln -s $(CURDIR) '$(BUILD)/blocks/cal_logic/tt/$$ROOT'
	cd $(BUILD)/blocks/cal_logic/tt && PDK=ihp-sg13g2 $(NGSPICE) -b $(CURDIR)/benches/blocks/cal_logic_tb.sp > run.log 2>&1
	@for figure in code cal_done_ns code_lead_ns code_settled go_idle; do \
	  grep -E "^$$figure +=" $(BUILD)/blocks/cal_logic/tt/run.log || { echo "no $$figure in run.log"; exit 1; }; \
	done
