PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIG := signoff/channel.toml
AMP_CONFIG := signoff/amp.toml

.PHONY: all netlist schematic-png logic test test-measure signoff channel clean

all: netlist logic layout

# SCHEMATICS
# xschem prints SVG without a display, and ImageMagick turns it into a small PNG.
SHEET_PNG := $(BUILD)/schematic-png

schematic-png: doc/amp_schematic.png

doc/amp_schematic.png: xschem/amp.sch xschem/xschemrc
	@mkdir -p $(SHEET_PNG) $(BUILD)/home/.xschem
	@rm -f $(SHEET_PNG)/amp.svg
	HOME=$(abspath $(BUILD)/home) xschem -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem print svg $(abspath $(SHEET_PNG))/amp.svg 1400 1260 -640 -800 1000 680' \
	  $< >$(SHEET_PNG)/amp.log 2>&1
	@test -s $(SHEET_PNG)/amp.svg || { echo "xschem wrote no SVG of amp"; exit 1; }
	magick $(SHEET_PNG)/amp.svg -background white -flatten -colors 64 \
	  -set comment 'made by make schematic-png from xschem/amp.sch' $@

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
test: test-measure signoff datasheet-check

test-measure:
	tclsh tests/all.tcl

signoff: all
	@echo "signoff/pending:"; cat signoff/pending
	signoff run $(AMP_CONFIG)
	signoff run $(CONFIG)

channel: all
	signoff sim $(CONFIG) channel --corner tt

# DATASHEET
# Written from the spec folders of the last whole sign-off runs; gnuplot is Debian's gnuplot-nox.
# The test target writes a copy into build/ to show that the generator runs on a fresh run.
DATASHEET_OUT ?= doc/datasheet.md
DATASHEET_PLOTS ?= doc/plots

.PHONY: datasheet datasheet-check
datasheet:
	tclsh scripts/datasheet.tcl -out $(DATASHEET_OUT) -plots $(DATASHEET_PLOTS)

datasheet-check: signoff
	tclsh scripts/datasheet.tcl -out $(BUILD)/datasheet/datasheet.md -plots $(BUILD)/datasheet/plots

# MODEL, LOGIC BENCH AND FLOW
# The model bench runs its block simulations and calibrations at tt; the
# logic bench and the flow need no corner.
.PHONY: model logic-bench flow
model: all
	signoff sim $(CONFIG) model --corner tt

logic-bench:
	tclsh scripts/logic.tcl -work $(BUILD)/logic-bench

flow:
	tclsh flow/flow.tcl $(BUILD)/flow

# WHOLE BANK
# One bank with 64 whole columns, 63 stepping and the last one quiet, at tt.
# Run once outside CI; its result is in doc/notes/array.md.
.PHONY: bank64
bank64: all
	signoff sim $(CONFIG) bank64 --corner tt

# CROSSINGS
# Run once outside CI, before the corners count as closed.
.PHONY: crossings
crossings: all
	tclsh scripts/crossings.tcl

clean:
	rm -rf $(BUILD)
