# Curkey register file: netlists, logic, benches

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/curkey.toml
CORNER ?= tt

LEAF_CELLS := curkey_bitcell curkey_lbl curkey_gbl_driver curkey_write_driver curkey_out_latch \
	curkey_decoder curkey_delay_chain curkey_delay_bias curkey_precharge_gen
NETLISTS := $(LEAF_CELLS:%=build/netlist/%.spice)

CELL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_SYNTH := read_liberty -lib $(CELL_LIBERTY); read_verilog -sv rtl/curkey_ctrl.sv; \
	synth -top curkey_ctrl -flatten; dfflibmap -dont_use *lpflow* -liberty $(CELL_LIBERTY); \
	abc -liberty $(CELL_LIBERTY); opt_clean; check -assert; stat -liberty $(CELL_LIBERTY); \
	write_json build/ctrl/curkey_ctrl.json

BENCHES := macro critical read_access read_access_schematic read_power leakage droop cell_mismatch bias_wake \
	lbl periphery ctrl_hold out_latch
STIMULI := $(addprefix build/stimulus/,macro.spice critical.spice read_access.spice read_power.spice leakage.spice)
MEASURE := $(wildcard measure/*.py)

.PHONY: all netlists ctrl stimulus signoff timing plots delay-sweep clean $(BENCHES:%=bench-%)

all: netlists ctrl stimulus

netlists: $(NETLISTS)

# Each schematic netlists alone; xschem wants a .xschem folder in HOME and
# undo kept in memory, or runs started together can exit with no netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(dir $@)) $(abspath $<) >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*, see $@.log"; exit 1; }

ctrl: build/ctrl/curkey_ctrl.spice

# Input latches to kit cells. The low-power isolation latches are kept out so
# that every latch is a dlxtp or dlrtp, and abc needs a writable TMPDIR.
build/ctrl/curkey_ctrl.json: rtl/curkey_ctrl.sv
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -p '$(CTRL_SYNTH)' >/dev/null

# The subcircuit, and beside it the used kit cells alone for plain ngspice runs
build/ctrl/curkey_ctrl.spice: build/ctrl/curkey_ctrl.json scripts/ctrl_spice.py
	python3 scripts/ctrl_spice.py $< --kit $(CELL_SPICE) --out $@ --cells build/ctrl/curkey_ctrl_cells.spice

stimulus: $(STIMULI)

$(STIMULI) &: $(MEASURE)
	python3 -m measure.stimulus build/stimulus

# One bench at one corner: make bench-macro CORNER=tt
$(BENCHES:%=bench-%): bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# Wall time and memory of the two long benches, with their pin drive cut to four cycles
timing: netlists ctrl
	python3 -m measure.stimulus build/stimulus --cycles 4
	-/usr/bin/time -f "macro, 4 cycles: %e s, %M kB" signoff sim $(CONFIG) macro --corner tt --out build/timing/macro
	-/usr/bin/time -f "critical, 4 cycles: %e s, %M kB" signoff sim $(CONFIG) critical --corner tt --out build/timing/critical
	python3 -m measure.stimulus build/stimulus

# Forced-off window at the four delay codes: tt and ss_cold at -40 C, fs_cold taken to 125 C
delay-sweep: all
	signoff sim $(CONFIG) read_access_schematic --corner tt --at temp=-40 --at delay_code=0,1,2,3 --out build/sweep/tt
	signoff sim $(CONFIG) read_access_schematic --corner ss_cold --at temp=-40 --at delay_code=0,1,2,3 --out build/sweep/ss_cold
	signoff sim $(CONFIG) read_access_schematic --corner fs_cold --at temp=125 --at delay_code=0,1,2,3 --out build/sweep/fs_hot

# Read waveform of the datasheet, from a read_access run at tt
plots:
	python3 scripts/plot_read_access.py build/signoff/curkey.sim.read_access_schematic/spec/read_access_schematic/tt_temp_-40/read_access.txt \
		doc/read_access_tt.png 70

clean:
	rm -rf build
