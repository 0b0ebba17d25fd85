PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
JOBS ?= $(shell nproc)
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

# device tables: the fine stage's devices and lengths, with the unit cell's tail length, at
# every corner of the kit's limits file
tail_length = $(shell sed -n 's/.*tail_l=\([0-9.]*\).*/\1/p' cells/$(1)/vga_unit.param)
corners = $(shell awk '/^\[/ { inside = ($$0 == "[[corner]]") } \
	inside && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' signoff/vga_fine_$(1).limits.toml)
DEVICES_sky130 := sky130_fd_pr__nfet_01v8:0.15 sky130_fd_pr__nfet_01v8:0.3 \
	sky130_fd_pr__pfet_01v8:0.15 sky130_fd_pr__nfet_01v8:$(call tail_length,sky130)
DEVICES_sg13g2 := sg13_lv_nmos:0.13 sg13_lv_nmos:0.26 sg13_lv_pmos:0.13 \
	sg13_lv_nmos:$(call tail_length,sg13g2)
LUT_SOURCES := src/vastra/lut.py src/vastra/kits.py src/vastra/specification.py
table = $(BUILD)/lut/$(1)/$(word 1,$(subst :, ,$(2)))_l$(word 2,$(subst :, ,$(2)))_$(3).npz
TABLES := $(foreach kit,$(KITS),$(foreach device,$(sort $(DEVICES_$(kit))),\
	$(foreach corner,$(call corners,$(kit)),$(call table,$(kit),$(device),$(corner)))))

.PHONY: install all tables netlist layout check signoff test clean

install:
	$(PYTHON) -m pip install --quiet --editable '.[test]'

all: tables netlist layout

# one ngspice with one thread a table, one table a core
tables:
	$(MAKE) -j$(JOBS) $(TABLES)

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

define table_rule
$(call table,$(1),$(2),$(3)): $(LUT_SOURCES) signoff/vga_fine_$(1).limits.toml
	$(VASTRA) lut --kit $(KIT_$(1)) --device $(word 1,$(subst :, ,$(2))) \
		--l $(word 2,$(subst :, ,$(2))) --corner $(3)
endef
$(foreach kit,$(KITS),$(foreach device,$(sort $(DEVICES_$(kit))),\
	$(foreach corner,$(call corners,$(kit)),\
	$(eval $(call table_rule,$(kit),$(device),$(corner))))))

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
