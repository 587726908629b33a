# Curkey

Curkey is a 16-word by 16-bit register-file macro for a SKY130 automotive microcontroller, designed at
transistor level on the kit's 1.8 V devices. It has one write port and two read ports, A and B, that share
the clock, so every cycle is a write, a read on one or both ports at any two addresses, or idle. The read path
is dynamic: each bit column is split into two segments of eight 10T cells, and each segment has one local bit
line for each port, each with a forced keeper. The two local bit lines of a port meet in a static NAND2 that
drives that port's global bit line into an output latch. The forced keeper is held off by a PMOS and cut from
its feedback inverter by a transmission gate while T is low, so a selected stack discharges its line with no
contention. T and TB are copies of the decoder's replica word line, delayed by a current-starved chain; each
port has its own decoder, replica row, chain and bias. A test collar, curkey_bist, sits between the system and
the macro's pins and runs a March C- self-test of every cell through both read ports at start-up.

```
      system A D WE RE AB REB, BIST_START        BIST_DONE BIST_FAIL
                    |                                  ^
          +---------v----------------------------------+------+
          | curkey_bist: pass-through, or March C- on both ports |<-- Q, QB
          +---------+--------------------------------------------+
                    | A[3:0] D[15:0] WE RE AB[3:0] REB         RST_N  DLY[1:0]
                    |                                                    |
          +---------v-------+   OPEN   +-----------------+     +--------v--------+
 CLK ---->| curkey_ctrl     |<---------| precharge_gen   |     | delay_bias x2   |<-- RE, REB
          | input latches   |--------->| PREB LE RCLK    |     | VBN VBP, A and B|
          +--+------+-----+-+ WEL REL  | WCLK WDRV       |     +--------+--------+
             | AL   | ABL | DL  RELB   | PREB_B LE_B     |              |
             |      |     |            | RCLK_B          |     +--------v--------+
         +---v----+ +v---------+       +--+----------+---+     | delay_chain x2  |
         |decoder | |read      |<-- RCLK WCLK RCLK_B   |       | RQ->T, RQB->TB  |
         |NAND-NOR| |decoder B |-- RQ RQB, RQ_B RQB_B ---------->| RQ_B->T_B ...   |
         +---+----+ +----+-----+              |        |       +--------+--------+
             | RWL WWL   | RWLB      PREB PREB_B  LE LE_B WDRV          | T TB T_B TB_B
         +---v-----------v-------------------v--------v------------------v--------+
         | 16 columns: 16 x 10T cells, 4 local bit lines with forced keepers,     |
         | 2 NAND2 global bit-line drivers, write driver, output latches -> Q, QB |
         +------------------------------------------------------------------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock, 100 MHz nominal; the high phase reads or writes, the low phase precharges |
| RST_N | in | asynchronous reset, active low; clears the latched WE, RE and REB |
| WE, A[3:0], D[15:0] | in | write enable, address of the write and of port A's read, write data; WE wins over both read enables |
| RE, A[3:0] | in | port A's read enable and address; RE also wakes port A's delay-chain bias, 5 ns before the first read, and again before the next read if it fell between reads |
| REB, AB[3:0] | in | port B's read enable and address, with the same wake-up rule for port B's bias |
| DLY[1:0] | in | static forced-off window setting of both ports, 2'b01 by default |
| Q[15:0] | out | port A's read data, held until port A's next read |
| QB[15:0] | out | port B's read data, held until port B's next read |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 125 C |

Inputs set up 1.5 ns before the rising edge of CLK and hold 0.3 ns after it. Through the self-test collar,
the system's pins settle 2.5 ns before it, and the collar adds BIST_START (a rise seen at a falling edge of
CLK starts the march), BIST_DONE and BIST_FAIL (sticky until the next start). The march is 321 cycles, 3.21 us
at 100 MHz.

## Results

The bit column (sixteen 10T cells, both ports' local bit lines with their forced keepers and both NAND2s) is
drawn in Magic, 9.10 by 71.16 um with a 10T cell of 23.5 um2, and passes DRC in the kit's KLayout deck and in
Magic's full rules, and LVS against its schematic. Every bench that reaches the column simulates its extracted
netlist, and the other blocks are simulated on their schematics with wire loads taken from the drawn column.
Every figure below is from one whole run of `.ci/run` on two cores (`taskset -c 0,1`) in a clean clone with an
empty HOME on commit 6d1e030 (`signoff run` on `signoff/curkey.toml` and `signoff/column.toml`, both SIGNOFF
PASS), but the march on the transistors, whose row names its own run. The worst value is over the corners that the row names.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Read access time, clock to latched Q (port A) | at most 3.5 ns | 1.473 ns | ss_cold, -40 C | extracted column | met |
| Read access time, clock to latched QB (port B) | at most 3.5 ns | 1.413 ns | ss_cold, -40 C | extracted column | met |
| Output hold, clock to the first move of Q and of QB | at least 0.1 ns | 0.282 ns | ff_hot, -40 C | extracted column | met |
| Global bit line stage, port A / port B | at most 0.35 ns | 0.232 / 0.209 ns | ss_cold, -40 C | extracted column | met |
| Precharge off before the read word lines, port A / port B | at least 0.1 ns | 0.140 / 0.137 ns | ff_hot, -40 C | schematic | met |
| All bits written and read, critical row and column, every corner, port A / port B | 0 errors, 93 bits | 0 errors, 93 bits / 0 errors, 93 bits | every corner, 1.62 and 1.98 V | extracted column | met |
| Whole macro at 100 MHz, three patterns, port A / port B | 0 errors, 768 bits | 0 errors, 768 bits / 0 errors, 768 bits | tt | 16 extracted columns | met |
| Droop of a line that must stay high, 50 ns | at most 150 mV | 8.04 mV | ff_hot (column alone: 8.62 mV, tt) | extracted column | met |
| Coupling: line that must stay high beside the other port's falling line | at most 150 mV | 7.24 mV | tt (every corner) | extracted column | met |
| Mismatch, single-cell write and read through both ports, 40 samples | no failure | no failure | ss_cold | extracted column | met |
| Read power, 100 MHz, port A reading words 0 and 1 in turn (alternating data, A0 the only address bit that toggles), port B idle | at most 0.8 mW | 0.727 mW | tt | 16 extracted columns | met |
| Read power, both ports reading words 0 and 1, each the other word | at most 1.6 mW | 1.392 mW | tt | 16 extracted columns | met |
| Macro leakage, clock stopped, RE and REB low | at most 20 uA | 3.68 uA | ff_hot | 16 extracted columns | met |
| Macro leakage, stretch | at most 5 uA | 3.68 uA | ff_hot | 16 extracted columns | met |
| Delay-bias wake-up, worse of both biases | at most 5 ns | 2.82 ns | fs_cold | schematic | met |
| Delay bias after a write with the clock stopped high | at most 0.1 uA | 0.0017 uA | ff_hot | schematic | met |
| Column DRC and LVS | clean, match | clean, match |  | drawn column | met |
| Model access time against the extracted column (port A) | within 15 % | 1.30 % (0.941 against 0.953 ns) | tt | model, extracted column | met |
| Model access time against the extracted column (port B) | within 5 % | 0.60 % (0.911 against 0.917 ns) | tt | model, extracted column | met |
| Model reads in d_cosim, port A / port B | 0 errors | 0 / 0 errors | tt | model | met |
| Model standby leakage, worst of three stopped states of both ports | at most 20 uA | 4.48 uA | ff_hot | model | met |
| Logic bench, three patterns, and reset test | 0 failures, 0 unknown outputs | 0, 0 | RTL | RTL and model in Icarus | met |
| Stock flow on curkey_ctrl, routed, 27 delay cells kept | 0 violations | 0 |  | routed layout | met |
| Flow setup and hold slack, 5 % derate | at least 0 ns | setup 0.019, hold 0.153 ns | slow (setup), fast (hold) Liberty | routed layout | met |
| Self-test, fault-free march around the model: length, enables, BIST_DONE and BIST_FAIL | 0 failures | 0 (321 cycles) | RTL | RTL and model in Icarus | met |
| Self-test coverage, each of nine fault classes through each port | at least 90 % | 100 % in every class (3,440 of 3,440) | RTL | RTL and model in Icarus | met |
| Stock flow on curkey_bist, routed | 0 violations | 0 |  | routed layout | met |
| Self-test flow setup and hold slack, 5 % derate | at least 0 ns | setup 0.058, hold 0.079 ns | slow (setup), fast (hold) Liberty | routed layout | met |
| March on the transistors, hand run on commit bccc46f, not in CI: fault-free / one read device open | BIST_DONE high, BIST_FAIL low / BIST_FAIL high | BIST_DONE at 321.01 cycles, BIST_FAIL low / BIST_FAIL at cycle 60 | tt | 16 extracted columns, collar in d_cosim | met |

The read path against the plan's budget, worst corner, extracted column, port A (port B): decoder 0.78 (0.77)
ns of 1.20, local bit line 0.21 (0.19) of 0.65, global bit line 0.23 (0.21) of 0.35, latch 0.27 (0.26) of
0.60. The decoder carries two inverters ahead of its clock-qualified read enable, so that the precharge turns
off at least 0.1 ns before any read word line rises, and the NAND2's pull-ups are 2 um, so that the global bit
line stage keeps a fifth of its budget for the wiring of the drawn output latches. The forced-off window is at
least 3.55 times the local bit line stage. The leakage with the clock stopped high after a read, a hand run,
is 3.11 uA at ff_hot, and 3.58 uA after a write with RE and REB high. The whole of `.ci/run` took 123 minutes
on two cores, against the 110 minutes aimed at (an open item), and 245 run-minutes, of which the critical view
took 149; "Timing and run time" says where the time goes. In
doc/, "Timing and run time" has the stages, the wire loads, the read waveform, the read mismatch and the run
times, "The drawn bit column" the cell and its drawing record, "Crossings of the corners" the hand runs where
a process meets the other end of a range, "Design review" the faults found in the plan and what covers each,
"March self-test" the collar, its fault models, coverage, flow and march on the transistors, "Datasheet" the
pins, timing, operating range, plots, the keeper comparison and every row at every corner, and failures/ a
short note on each design failure met so far.

![The drawn column, bottom to the left, drawn by make layout-png](doc/curkey_column.png)

## Set-up

`signoff` is a tool this project needs: it runs the benches at the locked corners and judges every row of the
specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
the list of open items, `signoff/pending`. The kit (sky130A under `PDK_ROOT`), ngspice with its d_cosim
code model, xschem, Yosys, Magic, KLayout, Icarus Verilog and OpenROAD-flow-scripts (under `FLOW_HOME`) must
be installed; `.ci/run` installs the Python packages and the rest from the package registries.

Run the main job, the whole macro writing and reading its patterns at the typical corner:

    make all && signoff sim signoff/curkey.toml macro --corner tt

Run the tests:

    make all && python3 -m pytest tests

The whole check of continuous integration is `bash .ci/run`, which builds everything from source, runs the
tests and then `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | the levels above them: column, array (and its critical view) and macro, and the column's wire estimates for the schematic reference |
| layout/ | the Magic script that draws the bit column (`make layout` writes build/layout/curkey_column.gds) |
| rtl/ | the input latches and reset in SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd cells, the real-number model of the macro with both read ports, and the March C- self-test collar |
| benches/ | ngspice decks for the benches of `signoff/curkey.toml`, the command benches of the model, the logic and the flow with the logic testbenches (the self-test's with its fault injection), and the configurations of the hand runs (reference, read mismatch, keeper comparison, leakage after a write, the march on the transistors) |
| measure/ | measurement code: waveforms, crossings, patterns, pin drive, mismatch spread, the model's interface and block figures, the keeper comparison, logic and timing reports, the cost of each bench's runs, the wall-time estimate of a signoff run on few cores, and the edge-by-edge comparison of two critical-view runs |
| scripts/ | the netlist writer for the synthesised logic, the plot scripts and the datasheet's plots, its table of rows and the before-and-after table of rows (`make datasheet-plots`, `make datasheet-rows`, `make datasheet-compare`) |
| flow/ | the stock OpenROAD flow's configurations, constraints and hooks for curkey_ctrl and curkey_bist |
| tests/ | tests of the measurement and netlist code, their inputs, and the planted faults |
| doc/ | datasheet, drawn column, design review, timing, crossings, self-test, design notes |
| signoff/ | the configurations of the macro and of the drawn column, the locked limits and the open items |
