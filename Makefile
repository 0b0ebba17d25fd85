PYTHON ?= python3
VASTRA ?= PYTHONPATH=src $(PYTHON) -m vastra
BUILD := build
CELLS := vga_unit
KIT_SKY130 := sky130A

# xschem needs a configuration folder of its own, and undo kept in memory, or runs that start
# together fail
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

SKY130_NETLISTS := $(CELLS:%=$(BUILD)/sky130/netlist/%.spice)
SKY130_LAYOUTS := $(CELLS:%=$(BUILD)/sky130/gds/%.gds)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: install all netlist layout signoff test clean

install:
	$(PYTHON) -m pip install --quiet --editable '.[test]'

all: netlist layout

netlist: $(SKY130_NETLISTS)

layout: $(SKY130_LAYOUTS)

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

$(BUILD)/sky130/netlist/%.spice: cells/sky130/%.sch cells/sky130/%.param | $(XSCHEM_HOME)/.xschem
	mkdir -p $(@D)
	$(XSCHEM) --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc -o $(@D) -N $(@F) $<
	grep -q '^\.subckt $* ' $@

$(BUILD)/sky130/gds/vga_unit.gds: cells/sky130/vga_unit.param $(wildcard src/vastra/*.py src/vastra/layout/*.py)
	$(VASTRA) layout vga-unit --kit $(KIT_SKY130)

# signoff exits 0 on PASS and OPEN, and non-zero on FAIL and ERROR
signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
