# ----------------------------------------------------------------------------
# Makefile : build, benches and tests of the canmatch macro
# ----------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   ?= /tmp

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build
CONFIG   := signoff/canmatch.toml

LEAF_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(LEAF_CELLS)))

.PHONY: all netlist test signoff pattern clean
all: netlist

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, and runs started
# together can cut a netlist short unless undo is kept in memory.
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o $(abspath $(@D)) --netlist_filename $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Areas
# ----------------------------------------------------------------------------

-include mk/*.mk

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
