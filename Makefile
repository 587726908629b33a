# Curkey register file: netlists, logic, benches

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/curkey.toml
CORNER ?= tt

LEAF_CELLS := curkey_bitcell curkey_lbl curkey_gbl_driver curkey_write_driver curkey_out_latch \
	curkey_decoder curkey_delay_chain curkey_delay_bias curkey_precharge_gen
NETLISTS := $(LEAF_CELLS:%=build/netlist/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# Each schematic netlists alone; xschem wants a .xschem folder in HOME and
# undo kept in memory, or runs started together can exit with no netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(dir $@)) $(abspath $<) >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*, see $@.log"; exit 1; }

clean:
	rm -rf build
