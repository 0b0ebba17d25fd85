PYTHON ?= python3
VASTRA ?= PYTHONPATH=src $(PYTHON) -m vastra
BUILD := build
CELLS := vga_unit
KIT_sky130 := sky130A
KIT_sg13g2 := ihp-sg13g2
XSCHEMRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEMRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KITS := sky130 sg13g2

# xschem needs a configuration folder of its own, and undo kept in memory, or runs that start
# together fail
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

NETLISTS := $(foreach kit,$(KITS),$(CELLS:%=$(BUILD)/$(kit)/netlist/%.spice))
LAYOUTS := $(foreach kit,$(KITS),$(CELLS:%=$(BUILD)/$(kit)/gds/%.gds))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: install all netlist layout check signoff test clean

install:
	$(PYTHON) -m pip install --quiet --editable '.[test]'

all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

define kit_rules
$(BUILD)/$(1)/netlist/%.spice: cells/$(1)/%.sch cells/$(1)/%.param | $(XSCHEM_HOME)/.xschem
	mkdir -p $$(@D)
	$(XSCHEM) --rcfile $(XSCHEMRC_$(1)) -o $$(@D) -N $$(@F) $$<
	grep -q '^\.subckt $$* ' $$@

$(BUILD)/$(1)/gds/vga_unit.gds: cells/$(1)/vga_unit.param $(wildcard src/vastra/*.py src/vastra/layout/*.py)
	$(VASTRA) layout vga-unit --kit $(KIT_$(1))
endef
$(foreach kit,$(KITS),$(eval $(call kit_rules,$(kit))))

# the two kits' netlists of each cell must be one topology
check: netlist
	for cell in $(CELLS); do $(VASTRA) check topology $$cell || exit 1; done

# signoff exits 0 on PASS and OPEN, and non-zero on FAIL and ERROR
signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
