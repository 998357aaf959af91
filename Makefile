PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIG := signoff/channel.toml
AMP_CONFIG := signoff/amp.toml

.PHONY: all netlist schematics check-schematics logic test test-measure signoff channel clean

all: netlist logic layout

# SCHEMATICS
# Cells with a table xschem/CELL.tcl are typed out from it; the others are drawn by hand.
TABLES := $(wildcard xschem/*.tcl)

schematics:
	for table in $(TABLES); do tclsh $$table xschem || exit 1; done

check-schematics:
	@mkdir -p $(BUILD)/schematics
	@for table in $(TABLES); do \
	  cell=$$(basename $$table .tcl); \
	  tclsh $$table $(BUILD)/schematics && \
	  cmp -s $(BUILD)/schematics/$$cell.sch xschem/$$cell.sch && \
	  cmp -s $(BUILD)/schematics/$$cell.sym xschem/$$cell.sym || \
	  { echo "xschem/$$cell.sch or .sym differs from its table xschem/$$cell.tcl"; exit 1; }; \
	done; echo "schematics: every typed-out schematic equals its table"

# NETLISTS
netlist: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

# LOGIC
logic: $(BUILD)/logic/trim_sar.vvp

$(BUILD)/logic/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# LAYOUT
# Magic draws the amplifier in build/layout, where the generators' subcells land too.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout:
	@rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/amp.tcl) \
	  </dev/null >amp.log 2>&1
	@! grep -E 'Error|must be at least' $(BUILD)/layout/amp.log
	@grep '^amp: ' $(BUILD)/layout/amp.log

layout-png: layout
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; view = lay.LayoutView(); \
	  view.load_layout(sys.argv[1], True); view.max_hier(); view.zoom_fit(); \
	  view.save_image(sys.argv[2], 400, 1150)' $(BUILD)/layout/amp.gds doc/amp_layout.png

# TESTS AND SIGN-OFF
test: check-schematics test-measure signoff

test-measure:
	tclsh tests/all.tcl

signoff: all
	@echo "signoff/pending:"; cat signoff/pending
	signoff run $(AMP_CONFIG)
	signoff run $(CONFIG)

channel: all
	signoff sim $(CONFIG) channel --corner tt

# CROSSINGS
# Run once outside CI, before the corners count as closed.
.PHONY: crossings
crossings: all
	tclsh scripts/crossings.tcl

clean:
	rm -rf $(BUILD)
