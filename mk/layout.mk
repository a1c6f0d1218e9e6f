# ----------------------------------------------------------------------------
# layout.mk : drawn match-line core and its plot
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT  := $(BUILD)/layout
PYTHON_EXE ?= python3

.PHONY: layout
all: layout
layout: $(LAYOUT)/ml_core.gds

# Magic keeps reading commands after a script error, so it reads from
# /dev/null and the run counts only when the script printed its last line.
$(LAYOUT)/ml_core.gds: layout/ml_core.tcl mk/layout.mk
	@rm -rf $(@D) && mkdir -p $(@D)
	@echo "magic ml_core"
	@LAYOUT_OUT=$(abspath $(@D)) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/ml_core.tcl < /dev/null > $(@D)/magic.log 2>&1 || true
	@grep -q '^ml_core: ' $(@D)/magic.log && test -s $@ \
	  || { grep -iE 'error|invalid|wrong' $(@D)/magic.log | head; echo "magic failed, see $(@D)/magic.log"; rm -f $@; exit 1; }
	@grep '^ml_core: ' $(@D)/magic.log

# The drawn core's schematic, flat and with the extracted netlist's names
# (x1/n as x1_n), so that benches probe one set of names on both.
netlist: $(BUILD)/netlist/ml_core.spice
$(BUILD)/netlist/ml_core.spice: netlist/ml_core.spice $(BUILD)/netlist/ml_sense.spice \
                                $(BUILD)/netlist/cam_cell.spice canmatch/flatten.py
	$(PYTHON) -m canmatch.flatten ml_core $(filter %.spice,$^) --output $@

# three mirrored rows, the tile whose abutment DRC judges
netlist: $(BUILD)/netlist/ml_core_rows.spice
$(BUILD)/netlist/ml_core_rows.spice: netlist/ml_core_rows.spice netlist/ml_core.spice \
                                     $(BUILD)/netlist/ml_sense.spice $(BUILD)/netlist/cam_cell.spice \
                                     canmatch/flatten.py
	$(PYTHON) -m canmatch.flatten ml_core_rows $(filter %.spice,$^) --output $@

# ----------------------------------------------------------------------------
# Area estimate and the picture of the drawn core
# ----------------------------------------------------------------------------

.PHONY: area plots
TYPICAL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_LEF     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

$(BUILD)/area/logic_stat.txt: rtl/cal_search.sv
	@mkdir -p $(@D)
	yosys -q -p "read_slang $<; synth -top cal_search; dfflibmap -liberty $(TYPICAL_LIB); \
	  abc -liberty $(TYPICAL_LIB); opt_clean; tee -q -o $@ stat -liberty $(TYPICAL_LIB)" > $(@D)/yosys.log 2>&1
	@grep -q 'Chip area' $@ || { echo "no cell area in $@"; exit 1; }

area: $(LAYOUT)/ml_core.gds $(BUILD)/area/logic_stat.txt netlist
	$(PYTHON) -m canmatch.area --layout-log $(LAYOUT)/magic.log --lef $(KIT_LEF) \
	  --logic-area $$(awk '/Chip area/ { print $$NF }' $(BUILD)/area/logic_stat.txt) \
	  $(filter-out netlist/ml_core.spice,$(wildcard netlist/*.spice)) $(NETLISTS)

plots: doc/plots/ml_core.png
doc/plots/ml_core.png: $(LAYOUT)/ml_core.gds layout/plot_core.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/plot_core.py $< $@
