# Curkey register file: netlists, logic, benches

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/curkey.toml
CORNER ?= tt

LEAF_CELLS := curkey_bitcell curkey_lbl curkey_gbl_driver curkey_write_driver curkey_out_latch \
	curkey_decoder curkey_read_decoder curkey_delay_chain curkey_delay_bias curkey_precharge_gen
NETLISTS := $(LEAF_CELLS:%=build/netlist/%.spice)

CELL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_SYNTH := read_liberty -lib $(CELL_LIBERTY); read_verilog -sv rtl/curkey_ctrl.sv; \
	synth -top curkey_ctrl -flatten; dfflibmap -dont_use *lpflow* -liberty $(CELL_LIBERTY); \
	abc -liberty $(CELL_LIBERTY); opt_clean; check -assert; stat -liberty $(CELL_LIBERTY); \
	write_json build/ctrl/curkey_ctrl.json

BENCHES := macro critical read_access read_power leakage droop cell_mismatch bias_wake \
	lbl periphery ctrl_hold out_latch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STIMULI := $(addprefix build/stimulus/,macro.spice critical.spice read_access.spice read_power.spice leakage.spice)
STIMULUS_CODE := measure/stimulus.py measure/patterns.py measure/wave.py

.PHONY: all netlists ctrl stimulus layout layout-png signoff timing plots delay-sweep crossings clean $(BENCHES:%=bench-%)

all: netlists ctrl stimulus layout

netlists: $(NETLISTS)

# Each schematic netlists alone; xschem wants a .xschem folder in HOME and
# undo kept in memory, or runs started together can exit with no netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(dir $@)) $(abspath $<) >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*, see $@.log"; exit 1; }

layout: build/layout/curkey_column.gds

# The drawn column, from its Magic script with the kit's device generators
build/layout/curkey_column.gds: layout/curkey_column.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/magic.log 2>&1 </dev/null
	@grep '^curkey_column:' build/layout/magic.log || { echo "Magic wrote no column, see build/layout/magic.log"; exit 1; }

# Picture of the drawn column for the documents
layout-png: doc/curkey_column.png

doc/curkey_column.png: build/layout/curkey_column.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

ctrl: build/ctrl/curkey_ctrl.spice

# Input latches to kit cells. The address and data latches are instantiated in the
# RTL. The low-power isolation latches are kept out so that the enables map to
# dlrtp, and abc needs a writable TMPDIR.
build/ctrl/curkey_ctrl.json: rtl/curkey_ctrl.sv
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -p '$(CTRL_SYNTH)' >/dev/null

# The subcircuit, and beside it the used kit cells alone for plain ngspice runs
build/ctrl/curkey_ctrl.spice: build/ctrl/curkey_ctrl.json scripts/ctrl_spice.py
	python3 scripts/ctrl_spice.py $< --kit $(CELL_SPICE) --out $@ --cells build/ctrl/curkey_ctrl_cells.spice

stimulus: $(STIMULI)

$(STIMULI) &: $(STIMULUS_CODE)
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

# Schematic reference: curkey_column with its estimated wires, as curkey_column_reference in column 15.
# It keeps its own name so that signoff never puts the extracted column in its place, and its runs take
# --schematic so that they never wait for an extraction that they do not use.
HAND_RUNS := benches/read_hand_runs.toml
REFERENCE_CORNERS := tt ss_cold ff_hot sf_hot fs_cold
REFERENCE_NETLISTS := $(addprefix build/reference/,curkey_column_reference.spice curkey_array_critical.spice \
	read_access_netlist.spice)

.PHONY: reference read-mismatch

# Forced-off window of both ports at the four delay codes on the extracted column: tt and ss_cold at -40 C,
# fs_cold taken to 125 C. The three corners run side by side, one simulation each, so that no more than
# three read_access runs of 2.3 GB are ever up at once.
DELAY_SWEEPS := tt:tt:temp=-40 ss_cold:ss_cold:temp=-40 fs_hot:fs_cold:temp=125

delay-sweep: all
	@mkdir -p build/sweep
	status=0; pids=""; \
	for sweep in $(DELAY_SWEEPS); do \
		IFS=: read name corner at <<<"$$sweep"; \
		signoff sim $(CONFIG) read_access --corner $$corner --at $$at --at delay_code=0,1,2,3 -j 1 \
			--out build/sweep/$$name >build/sweep/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(foreach sweep,$(DELAY_SWEEPS),build/sweep/$(firstword $(subst :, ,$(sweep))).log); exit $$status
	@# signoff sim exits 0 when a run gave no figure, so that is read from the logs
	grep -H -E '^row .*, not measured' $(foreach sweep,$(DELAY_SWEEPS),build/sweep/$(firstword $(subst :, ,$(sweep))).log); \
		test $$? = 1

# Read waveform of the datasheet, from the extracted column in a signoff run at tt
READ_WAVES ?= build/signoff/curkey/spec/read_access/tt_temp_-40/read_access.txt
plots:
	python3 scripts/plot_read_access.py $(READ_WAVES) doc/read_access_tt.png 50

build/reference/curkey_column_reference.spice: spice/curkey_column.spice spice/curkey_column_wires.spice
	@mkdir -p $(dir $@)
	{ echo "* curkey_column_reference: generated by make from $< and $(word 2,$^), do not edit"; \
		sed -e '1d' -e '/^\.ends/d' -e 's/\<curkey_column\>/curkey_column_reference/' $<; \
		cat $(word 2,$^); \
		echo ".ends curkey_column_reference"; } >$@.tmp
	test "$$(grep -c '^\.subckt curkey_column_reference ' $@.tmp)" = 1
	mv $@.tmp $@

build/reference/curkey_array_critical.spice: spice/curkey_array_critical.spice
	@mkdir -p $(dir $@)
	{ echo "* generated by make from $<, with curkey_column_reference in column 15, do not edit"; \
		sed -e '/^\*/!s/ curkey_column$$/ curkey_column_reference/' $<; } >$@.tmp
	test "$$(grep -c '^[^*].* curkey_column_reference$$' $@.tmp)" = 1
	mv $@.tmp $@

build/reference/read_access_netlist.spice: benches/read_access_netlist.spice
	@mkdir -p $(dir $@)
	{ echo "* generated by make from $<, with the reference array, do not edit"; \
		sed -e 's|$$ROOT/spice/curkey_array_critical.spice|$$ROOT/build/reference/curkey_array_critical.spice|' $<; } >$@.tmp
	test "$$(grep -c 'build/reference/curkey_array_critical.spice' $@.tmp)" = 1
	mv $@.tmp $@

# One run folder per corner, both temperature ends in each
reference: all $(REFERENCE_NETLISTS)
	set -o pipefail; for corner in $(REFERENCE_CORNERS); do \
		signoff sim $(HAND_RUNS) read_access_reference --corner $$corner --at temp=-40,125 --samples 0 --schematic -j 3 \
			--out build/reference/$$corner | tee build/reference/$$corner.log || exit 1; \
	done

# Read mismatch at fixed seeds, one run folder per corner. read_access refuses to start until
# signoff/curkey.toml lists the column's layout, because before that it would run the bare schematic.
MISMATCH_BENCH ?= read_access
MISMATCH_SAMPLES ?= 20
MISMATCH_SEED ?= 1
MISMATCH_CORNERS ?= ss_cold fs_cold
MISMATCH_JOBS ?= 3

read-mismatch: all $(REFERENCE_NETLISTS)
	@if [ "$(MISMATCH_BENCH)" = read_access ] && ! grep -q '^name = "curkey_column"' $(CONFIG); then \
		echo "$(CONFIG) lists no layout for curkey_column, so read_access would not run the extracted column"; exit 1; fi
	@mkdir -p build/mismatch/$(MISMATCH_BENCH)
	set -o pipefail; for corner in $(MISMATCH_CORNERS); do \
		signoff sim $(HAND_RUNS) $(MISMATCH_BENCH) --corner $$corner --samples $(MISMATCH_SAMPLES) \
			--seed $(MISMATCH_SEED) $(if $(filter read_access_reference,$(MISMATCH_BENCH)),--schematic) -j $(MISMATCH_JOBS) --out build/mismatch/$(MISMATCH_BENCH)/$$corner \
			| tee build/mismatch/$(MISMATCH_BENCH)/$$corner.log || exit 1; \
	done
	set -e; for port in "" _b; do \
		python3 -m measure.spread --access $(MISMATCH_BENCH)_sample_access$$port --window $(MISMATCH_BENCH)_sample_window$$port \
			--samples $(MISMATCH_SAMPLES) $(MISMATCH_CORNERS:%=build/mismatch/$(MISMATCH_BENCH)/%); \
	done
	@# signoff sim exits 0 when a row is missed, so the window rows' verdicts are taken from their logs
	grep -H -E '^row $(MISMATCH_BENCH)_sample_window(_b)?, missed' $(MISMATCH_CORNERS:%=build/mismatch/$(MISMATCH_BENCH)/%.log); \
		test $$? = 1

# Crossings of the specification's ranges, by hand: each block's shortest bench once at each crossing,
# then the write with mismatch at fs and ss taken to 125 C, and the leakage with the clock stopped high.
# The droop and coupling run on the column's own configuration, so they are the extracted column. Every
# run has its own folder, and -j 3 keeps each to three simulations at a time.
CROSSING_BENCHES := cell_mismatch lbl out_latch periphery ctrl_hold bias_wake
CROSSINGS := ss_cold_1v98:ss_cold:vdd=1.98 ff_hot_1v62:ff_hot:vdd=1.62 sf_cold:sf_hot:temp=-40 fs_hot:fs_cold:temp=125 \
	ff_cold:ff_hot:temp=-40
MISMATCH_CROSSINGS := fs_hot:fs_cold ss_hot:ss_cold

crossings: all
	@mkdir -p build/crossings
	set -o pipefail; status=0; \
	for crossing in $(CROSSINGS); do \
		IFS=: read name corner at <<<"$$crossing"; \
		signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner $$corner --at $$at --samples 0 -j 3 \
			--out build/crossings/$$name | tee build/crossings/$$name.log || status=1; \
		signoff sim signoff/column.toml droop coupling --corner $$corner --at $$at -j 3 \
			--out build/crossings/droop_$$name | tee build/crossings/droop_$$name.log || status=1; \
	done; \
	for crossing in $(MISMATCH_CROSSINGS); do \
		IFS=: read name corner <<<"$$crossing"; \
		signoff sim $(CONFIG) cell_mismatch --corner $$corner --at temp=125 --samples 40 -j 3 \
			--out build/crossings/mismatch_$$name | tee build/crossings/mismatch_$$name.log || status=1; \
	done; \
	signoff sim $(CONFIG) leakage --corner ff_hot --at clock_high=1 -j 3 --out build/crossings/leakage_clock_high \
		| tee build/crossings/leakage_clock_high.log || status=1; \
	exit $$status
	@# The logs are read too, because --samples 0 leaves the mismatch row out and a bench that printed nothing
	@# judges no row. The errors are read from each run's own log, since signoff's summary line is cut short.
	grep -H -E '^row .*, (missed|not measured)' build/crossings/*.log; test $$? = 1
	test "$$(cat $(foreach crossing,$(CROSSINGS),build/crossings/$(firstword $(subst :, ,$(crossing))).log) \
		| grep -c -E '^cell_mismatch ')" = $(words $(CROSSINGS))
	test "$$(cat $(foreach crossing,$(CROSSINGS),build/crossings/$(firstword $(subst :, ,$(crossing)))/spec/cell_mismatch/*/run.log) \
		| grep -c -x 'errors = 0')" = $(words $(CROSSINGS))
	grep -q -E '^leakage .*[ ,]high_read_errors=0(,|$$)' build/crossings/leakage_clock_high.log

# Leakage of the whole macro at ff_hot with the clock stopped high and RE and REB low, by hand: after a read
# (the leakage bench itself) and after a write with both read enables high (a copy of the bench whose pin
# drive ends in that write). Each run has its own folder and log.
LEAKAGE_HAND_RUNS := leakage-after-read leakage-after-write

.PHONY: $(LEAKAGE_HAND_RUNS)

build/hand/leakage_after_write.sp: benches/leakage.sp
	@mkdir -p $(dir $@)
	{ echo "* generated by make from $<, with the pin drive that ends in a write, do not edit"; \
		sed -e 's|$$ROOT/build/stimulus/leakage.spice|$$ROOT/build/stimulus/leakage_after_write.spice|' $<; } >$@.tmp
	test "$$(grep -c 'build/stimulus/leakage_after_write.spice' $@.tmp)" = 1
	mv $@.tmp $@

leakage-after-write: build/hand/leakage_after_write.sp

$(LEAKAGE_HAND_RUNS): leakage-after-%: all
	@mkdir -p build/hand
	set -o pipefail; signoff sim benches/leakage_runs.toml leakage_after_$* --corner ff_hot --at clock_high=1 \
		--out build/hand/leakage_after_$* | tee build/hand/leakage_after_$*.log
	@# signoff sim exits 0 when a row is missed, so the verdict and the read-back are taken from the log
	grep -H -E '^row .*, (missed|not measured)' build/hand/leakage_after_$*.log; test $$? = 1
	grep -q -E '^leakage_after_$* .*[ ,]high_read_errors=0(,|$$)' build/hand/leakage_after_$*.log

clean:
	rm -rf build

# March self-test on the transistors at tt, kept out of CI: curkey_bist in d_cosim around the whole macro,
# then again with the port A read device of word 5 open in column 7, which must raise BIST_FAIL
MARCH_RUNS := benches/march_runs.toml
MARCH_VVP := build/march/curkey_bist_march.vvp
MARCH_RUN ?= make march on commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- || echo ' with local changes')

.PHONY: march march-broken

$(MARCH_VVP): rtl/curkey_bist.sv benches/march/curkey_bist_march.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s curkey_bist_march -o $@ $^

build/march/extract/curkey_column.spice: build/layout/curkey_column.gds
	signoff extract $(CONFIG) curkey_column --to build/march/extract

build/march/curkey_column_broken.spice: build/march/extract/curkey_column.spice
	{ echo "* Deliberate test bug, generated by make from the extracted curkey_column: the port A read device"; \
		echo "* of word 5 leaves the local bit line open, so that cell always reads 0 through port A. Do not edit."; \
		sed -e 's/^\.subckt curkey_column /.subckt curkey_column_broken /' \
			-e '/^X[0-9]* xcell5_x RWL5 lbl0 VSS /s/ lbl0 VSS / broken_read_drain VSS /' $<; } >$@.tmp
	test "$$(grep -c '^X[0-9]* xcell5_x RWL5 broken_read_drain VSS ' $@.tmp)" = 1
	test "$$(grep -c '^\.subckt curkey_column_broken ' $@.tmp)" = 1
	mv $@.tmp $@

build/march/curkey_array_broken.spice: spice/curkey_array.spice
	@mkdir -p $(dir $@)
	{ echo "* generated by make from $<, with column 7 in its broken copy, do not edit"; \
		sed -e '/^xcolumn7 /,/ curkey_column$$/s/ curkey_column$$/ curkey_column_broken/' $<; } >$@.tmp
	test "$$(grep -c ' curkey_column_broken$$' $@.tmp)" = 1
	mv $@.tmp $@

march: all $(MARCH_VVP)
	@mkdir -p build/march
	set -o pipefail; signoff sim $(MARCH_RUNS) march --corner tt --out build/march/run | tee build/march/run.log
	grep -q -E '^row .*, not measured' build/march/run.log; test $$? = 1

march-broken: all $(MARCH_VVP) build/march/curkey_column_broken.spice build/march/curkey_array_broken.spice
	@mkdir -p build/march
	set -o pipefail; signoff sim $(MARCH_RUNS) march_broken --corner tt --out build/march/broken \
		| tee build/march/broken.log
	grep -q -E '^row .*, not measured' build/march/broken.log; test $$? = 1

# Forced keeper against a conventional keeper (T held high, TB low) at one, two and four times the
# keeper width, on the lbl bench's schematic line at tt and ss_cold. The wider keepers are copies of
# the built curkey_lbl under their own names, because signoff puts the listed cell in place of any
# curkey_lbl that a deck defines. Each copy must differ from the built cell in exactly its subcircuit
# line and the keeper's line.
KEEPER_RUNS := benches/keeper_runs.toml
KEEPER_CORNERS := tt ss_cold
KEEPER_VARIANTS := build/keeper/curkey_lbl_keeper2.spice build/keeper/curkey_lbl_keeper4.spice
KEEPER_SIZE_1 := W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
KEEPER_SIZE_2 := W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
KEEPER_SIZE_4 := W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
KEEPER_RUN ?= make keeper-compare on commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- || echo ' with local changes')

.PHONY: keeper-compare

build/keeper/curkey_lbl_keeper%.spice: build/netlist/curkey_lbl.spice
	@mkdir -p $(dir $@)
	@test -n "$(KEEPER_SIZE_$*)" || { echo "no keeper size for curkey_lbl_keeper$*"; exit 1; }
	{ echo "* curkey_lbl_keeper$*: generated by make from $<, keeper $* times as wide, do not edit"; \
		sed -e 's/^\.subckt curkey_lbl /.subckt curkey_lbl_keeper$* /' \
			-e '/^XMKEEP LBL P VDD VDD /s/ $(subst .,\.,$(KEEPER_SIZE_1)) / $(KEEPER_SIZE_$*) /' $<; } >$@.tmp
	test "$$(diff <(tail -n +2 $@.tmp) $< | grep -c '^[<>]')" = 4
	test "$$(grep -c '^\.subckt curkey_lbl_keeper$* PREB T TB LBL VDD VSS$$' $@.tmp)" = 1
	test "$$(grep -c -F 'XMKEEP LBL P VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 $(KEEPER_SIZE_$*) ' $@.tmp)" = 1
	mv $@.tmp $@

keeper-compare: all $(KEEPER_VARIANTS)
	set -o pipefail; for corner in $(KEEPER_CORNERS); do \
		signoff sim $(KEEPER_RUNS) keeper --corner $$corner --schematic --out build/keeper/$$corner \
			| tee build/keeper/$$corner.log || exit 1; \
	done
	python3 -m measure.keeper table --run "$(KEEPER_RUN)" --rst doc/keeper_comparison_table.rst \
		$(KEEPER_CORNERS:%=build/keeper/%)

# Datasheet plots and its table of every row, from the values.csv that signoff leaves in spec/.
# Each plot needs only the data it names, so none of them starts a simulation.
DATASHEET_VALUES ?= build/signoff/curkey/spec/values.csv
COLUMN_VALUES ?= build/signoff/column/spec/values.csv
DATASHEET_RUN ?=
COLUMN_RUN ?= $(DATASHEET_RUN)
SWEEP_VALUES := $(addsuffix /spec/values.csv,build/sweep/tt build/sweep/ss_cold build/sweep/fs_hot)
LEAKAGE_VALUES := $(addsuffix /spec/values.csv,build/leakage_sweep/ff_hot build/leakage_sweep/tt)

.PHONY: datasheet-plots access-plot window-plot leakage-plot leakage-sweep datasheet-rows

datasheet-plots: access-plot window-plot leakage-plot plots layout-png

access-plot:
	python3 scripts/datasheet.py access $(DATASHEET_VALUES) doc/access_time.png

window-plot:
	python3 scripts/datasheet.py window --config $(CONFIG) doc/delay_window.png $(SWEEP_VALUES)

leakage-plot:
	python3 scripts/datasheet.py leakage --config $(CONFIG) doc/leakage.png $(LEAKAGE_VALUES)

# Leakage of the macro at ff_hot (1.98 V) across the temperature range, and at tt at both of its
# temperatures, with the clock stopped low and RE and REB low as in the leakage row. A whole-macro run
# holds about 4 GB, so LEAKAGE_JOBS keeps the sweep to two at a time.
LEAKAGE_JOBS ?= 2

leakage-sweep: all
	@mkdir -p build/leakage_sweep
	set -o pipefail; \
	signoff sim $(CONFIG) leakage --corner ff_hot --at temp=-40,27,85,125 -j $(LEAKAGE_JOBS) --out build/leakage_sweep/ff_hot \
		| tee build/leakage_sweep/ff_hot.log && \
	signoff sim $(CONFIG) leakage --corner tt --at temp=27,125 -j $(LEAKAGE_JOBS) --out build/leakage_sweep/tt \
		| tee build/leakage_sweep/tt.log
	@# signoff sim exits 0 when a run gave no figure, so that is read from the logs
	grep -H -E '^row .*, not measured' build/leakage_sweep/ff_hot.log build/leakage_sweep/tt.log; test $$? = 1

# make datasheet-rows DATASHEET_RUN="signoff run in .ci/run on commit abc1234"
datasheet-rows:
	@test -n "$(DATASHEET_RUN)" || { echo "name the run that made the values: DATASHEET_RUN=..."; exit 1; }
	python3 scripts/datasheet.py rows --out doc/datasheet_rows.rst \
		--table signoff/curkey.toml $(DATASHEET_VALUES) "$(DATASHEET_RUN)" \
		--table signoff/column.toml $(COLUMN_VALUES) "$(COLUMN_RUN)"

# Worst value of every row before and after a change, from the committed table of rows at BEFORE_REV
# and the table now in doc/: make datasheet-compare BEFORE_REV=abc1234 BEFORE_RUN="..." DATASHEET_RUN="..."
BEFORE_REV ?=
BEFORE_RUN ?=

.PHONY: datasheet-compare

datasheet-compare:
	@test -n "$(BEFORE_REV)" -a -n "$(BEFORE_RUN)" -a -n "$(DATASHEET_RUN)" || \
		{ echo "name the commit and run before, and the run after: BEFORE_REV=... BEFORE_RUN=... DATASHEET_RUN=..."; exit 1; }
	@mkdir -p build/compare
	git show $(BEFORE_REV):doc/datasheet_rows.rst >build/compare/datasheet_rows_$(BEFORE_REV).rst
	python3 scripts/datasheet.py compare --out doc/datasheet_compare.rst \
		--before build/compare/datasheet_rows_$(BEFORE_REV).rst "$(BEFORE_RUN)" \
		--after doc/datasheet_rows.rst "$(DATASHEET_RUN)"
