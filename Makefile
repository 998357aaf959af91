PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
CONFIG := signoff/channel.toml

.PHONY: all netlist schematics check-schematics logic test test-measure signoff channel clean

all: netlist logic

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

# TESTS AND SIGN-OFF
test: check-schematics test-measure signoff

test-measure:
	tclsh tests/all.tcl

signoff: all
	@echo "signoff/pending:"; cat signoff/pending
	signoff run $(CONFIG)

channel: all
	signoff sim $(CONFIG) channel --corner tt

clean:
	rm -rf $(BUILD)
