PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
JOBS ?= $(shell nproc)
VASTRA ?= PYTHONPATH=src $(PYTHON) -m vastra
BUILD := build
CELLS := vga_core vga_tail vga_unit vga_core_array vga_tail_array vga_switch vga_bias vga_fine
DRAWN_sky130 := vga_tail vga_unit vga_core_array vga_tail_array vga_switch vga_bias
DRAWN_sg13g2 := vga_unit
KIT_sky130 := sky130A
KIT_sg13g2 := ihp-sg13g2
XSCHEMRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEMRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KITS := sky130 sg13g2

# xschem needs a configuration folder of its own, and undo kept in memory, or runs that start
# together fail. Each kit's xschemrc adds the library of the kit named by PDK, so PDK is set to
# the kit being netlisted.
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x

NETLISTS := $(foreach kit,$(KITS),$(CELLS:%=$(BUILD)/$(kit)/netlist/%.spice))
LAYOUTS := $(foreach kit,$(KITS),$(DRAWN_$(kit):%=$(BUILD)/$(kit)/gds/%.gds))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# device tables: every device and length that sizing may choose, at every corner of the kit's
# limits file, as `vastra size --tables` lists them
SPEC := specs/vga_fine.toml
LUT_SOURCES := src/vastra/lut.py src/vastra/kits.py src/vastra/specification.py
table_list = $(shell $(VASTRA) size vga-fine --kit $(KIT_$(1)) --spec $(SPEC) --tables)
table = $(BUILD)/lut/$(1)/$(word 1,$(subst :, ,$(2)))_l$(word 2,$(subst :, ,$(2)))_$(word 3,$(subst :, ,$(2))).npz
$(foreach kit,$(KITS),$(eval TABLES_$(kit) := $(call table_list,$(kit))))
TABLES := $(foreach kit,$(KITS),$(foreach entry,$(TABLES_$(kit)),$(call table,$(kit),$(entry))))

SIZE_SOURCES := src/vastra/size.py src/vastra/resistor.py src/vastra/mismatch.py $(LUT_SOURCES)
PREDICTIONS := $(foreach kit,$(KITS),$(BUILD)/$(kit)/vga_fine.prediction.json)

.PHONY: install all tables size netlist layout pictures check verify compare mc signoff test clean

install:
	$(PYTHON) -m pip install --quiet --editable '.[test]'

all: tables size netlist layout

# one ngspice with one thread a table, one table a core
tables:
	$(MAKE) -j$(JOBS) $(TABLES)

# sizing writes the sizes, the bias include and the prediction of each kit; the committed
# copies in cells/KIT/ are what the schematics and layouts include
size: tables
	$(MAKE) -j$(JOBS) $(PREDICTIONS)

netlist: $(NETLISTS)

layout: $(LAYOUTS)

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

define kit_rules
# a cell's netlist follows its schematic, its sizes and the cells that it places, whose symbols
# lie beside their schematics. The unit is a core and a tail, the two arrays place cores and
# tails with the counts of vga_counts.param, the bias holds a unit as its replica, and the fine
# stage holds the two arrays, the switch and the bias.
CORE_$(1) := $(addprefix cells/$(1)/vga_core.,sch sym param)
TAIL_$(1) := $(addprefix cells/$(1)/vga_tail.,sch sym param)
UNIT_$(1) := $$(CORE_$(1)) $$(TAIL_$(1)) $(addprefix cells/$(1)/vga_unit.,sch sym)
COUNTS_$(1) := cells/$(1)/vga_counts.param
$(BUILD)/$(1)/netlist/vga_core.spice: $$(CORE_$(1))
$(BUILD)/$(1)/netlist/vga_tail.spice: $$(TAIL_$(1))
$(BUILD)/$(1)/netlist/vga_unit.spice: $$(UNIT_$(1))
$(BUILD)/$(1)/netlist/vga_core_array.spice: $$(CORE_$(1)) $$(COUNTS_$(1))
$(BUILD)/$(1)/netlist/vga_tail_array.spice: $$(TAIL_$(1)) $$(COUNTS_$(1))
$(BUILD)/$(1)/netlist/vga_switch.spice: cells/$(1)/vga_switch.param
$(BUILD)/$(1)/netlist/vga_bias.spice: $$(UNIT_$(1)) cells/$(1)/vga_bias.param
$(BUILD)/$(1)/netlist/vga_fine.spice: $$(UNIT_$(1)) $$(COUNTS_$(1)) cells/$(1)/vga_fine.param \
	$(addprefix cells/$(1)/,vga_core_array.sch vga_core_array.sym vga_tail_array.sch \
	vga_tail_array.sym vga_switch.sch vga_switch.sym vga_switch.param vga_bias.sch \
	vga_bias.sym vga_bias.param)

$(BUILD)/$(1)/netlist/%.spice: cells/$(1)/%.sch | $(XSCHEM_HOME)/.xschem
	mkdir -p $$(@D)
	PDK=$(KIT_$(1)) $(XSCHEM) --rcfile $(XSCHEMRC_$(1)) --tcl 'set undo_type memory; set top_is_subckt 1; \
		append XSCHEM_LIBRARY_PATH :$(abspath cells/$(1))' -o $$(@D) -N $$(@F) $$<
	grep -q '^\.subckt $$* ' $$@

# each drawn cell from its sizes, named with dashes on the command line; the tail array's lines
# follow the supply-current limit too
$(DRAWN_$(1):%=$(BUILD)/$(1)/gds/%.gds): $(BUILD)/$(1)/gds/%.gds: $(wildcard cells/$(1)/*.param) \
		$(wildcard src/vastra/*.py src/vastra/layout/*.py) $(SPEC) signoff/vga_fine_$(1).limits.toml
	$(VASTRA) layout $$(subst _,-,$$*) --kit $(KIT_$(1))
endef
$(foreach kit,$(KITS),$(eval $(call kit_rules,$(kit))))

define table_rule
$(call table,$(1),$(2)): $(LUT_SOURCES) signoff/vga_fine_$(1).limits.toml
	$(VASTRA) lut --kit $(KIT_$(1)) --device $(word 1,$(subst :, ,$(2))) \
		--l $(word 2,$(subst :, ,$(2))) --corner $(word 3,$(subst :, ,$(2)))
endef
$(foreach kit,$(KITS),$(foreach entry,$(TABLES_$(kit)),$(eval $(call table_rule,$(kit),$(entry)))))

define size_rule
$(BUILD)/$(1)/vga_fine.prediction.json: $(SPEC) $(SIZE_SOURCES) signoff/vga_fine_$(1).limits.toml \
		$(foreach entry,$(TABLES_$(1)),$(call table,$(1),$(entry)))
	$(VASTRA) size vga-fine --kit $(KIT_$(1)) --spec $(SPEC)
endef
$(foreach kit,$(KITS),$(eval $(call size_rule,$(kit))))

# the two kits' netlists of each cell must hold only calls of the kits' devices and of the
# project's cells, and be one topology. The scan runs first, because it names an element by its
# letter, where the topology check would report it as an unknown device.
check: netlist
	for cell in $(CELLS); do $(VASTRA) check sources $$cell && $(VASTRA) check topology $$cell \
		|| exit 1; done

# pictures of the drawn cells for the documents, which are committed with their generator
pictures: layout
	$(foreach kit,$(KITS),$(foreach cell,$(DRAWN_$(kit)),\
		$(PYTHON) doc/pictures/draw.py $(kit) $(cell) &&)) true

# the benches on the schematic against sizing's prediction, at the corners where it binds, the
# drawn bias after extraction against its schematic, and the core block's extracted output load
# against its limit
verify: netlist size layout
	$(foreach kit,$(KITS),$(VASTRA) verify vga-fine --kit $(KIT_$(kit)) --corners tt,ss &&) true
	$(VASTRA) verify vga-bias --kit sky130A --corners tt,ss_rlow,ff_rhigh
	signoff extract signoff/vga_fine_sky130.toml vga_core_array --out $(BUILD)/extract/sky130 \
		--to $(BUILD)/extract/sky130
	$(VASTRA) report wiring vga-core-array --kit sky130A \
		--netlist $(BUILD)/extract/sky130/vga_core_array.spice

# the prediction of the committed sizes, without a search, against the benches at tt:
# make compare KIT=sg13g2
compare: netlist
	$(VASTRA) size vga-fine --kit $(KIT_$(KIT)) --spec $(SPEC) --at cells/$(KIT)/vga_fine.param
	$(VASTRA) verify vga-fine --kit $(KIT_$(KIT)) --corners tt

# more mismatch samples than CI runs: make mc KIT=sg13g2 SEED=7 RUNS=300
KIT ?= sky130
SEED ?= 7
RUNS ?= 300
mc: netlist size
	$(VASTRA) verify vga-fine --kit $(KIT_$(KIT)) --corners tt --mc $(RUNS) --seed $(SEED)

# signoff exits 0 on PASS and OPEN, and non-zero on FAIL and ERROR
signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# some tests read the device tables
test: tables
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
