Curkey datasheet
================

Curkey is a 16-word by 16-bit register file for SKY130 at 1.8 V, with one write port and two read ports, A
and B, on a shared clock. In each cycle it writes one word, or reads one word on each enabled read port, at
any two addresses, the same one included. The read path is dynamic. Each bit column has two segments of eight
10T cells, each segment has one local bit line for each port with a forced keeper, and each port has a static
NAND2 that drives its global bit line into a transparent output latch. The forced keeper is held off while T
is low, so a selected stack discharges its line with no contention. T and TB come from a current-starved
delay chain that follows the port's replica word line, and each port's chain bias runs only while its read
enable is high.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 8 60

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - clock, 100 MHz nominal. The high phase reads or writes, the low phase precharges.
   * - RST_N
     - in
     - asynchronous reset, active low. It clears the latched WE, RE and REB, so nothing is written or read
       while it is low.
   * - RE
     - in
     - port A's read enable. It also enables port A's delay-chain bias, so it must rise one precharge phase
       (5 ns) before the rising edge of port A's first read. If RE falls between two reads of a burst, the
       bias starts a new wake-up, so RE must again rise at least 5 ns before the next read's edge, or the
       forced-off window of that read can be short.
   * - WE
     - in
     - write enable. WE wins over both read enables, so a write cycle reads neither port.
   * - A[3:0]
     - in
     - port A's word address, and the address of a write
   * - D[15:0]
     - in
     - write data
   * - REB
     - in
     - port B's read enable, with the same wake-up rule for port B's bias as RE
   * - AB[3:0]
     - in
     - port B's word address
   * - DLY[1:0]
     - in
     - static forced-off window setting for both ports, 2'b01 by default. Every figure below is at 2'b01,
       except in the sweep of the forced-off window against the code.
   * - Q[15:0]
     - out
     - port A's read data, characterised into 20 fF each
   * - QB[15:0]
     - out
     - port B's read data, characterised into 20 fF each
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Timing
------

Every input is latched at the rising edge of CLK. A read cycle puts port A's word on Q and port B's word on
QB at the access time after that edge, and each output holds its last read through the following write and
idle cycles, and through cycles in which only the other port reads, until its own port reads again.

::

                        |----tSU----|--tH--|
                         __________________
  A AB D WE RE REB ______X___  valid  ______X______________________
                                     ____________________
        CLK       __________________|                    |________
                                    |-tQH-|
                                    |-----tACC-----|
        Q         ==== last read of A ====XXXXXXXXXX= word at A ==
        QB        ==== last read of AB ===XXXXXXXXXX= word at AB =

Q and QB are transparent latches on global bit lines that return to 0 in precharge. When the value that
discharges the local bit line is read twice in a row on a port, its output dips at the start of the second
read and settles again by the access time, so Q and QB are valid from the access time until the next rising
edge.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Symbol
     - Value
   * - clock period, nominal
     - tCYC
     - 10 ns
   * - input setup before the rising edge of CLK
     - tSU
     - at least 1.5 ns
   * - input hold after the rising edge of CLK
     - tH
     - at least 0.3 ns
   * - RE or REB high before the rising edge of its port's first read, and of the next read after it fell
       between reads
     - tWAKE
     - at least 5 ns
   * - read access time, CLK rising 50 % to Q or QB 50 %, into 20 fF
     - tACC
     - at most 3.5 ns (1.47 ns on Q and 1.41 ns on QB worst, see Results)
   * - output hold, CLK rising 50 % of the port's next read to the first move of Q or QB, into 20 fF
     - tQH
     - at least 0.1 ns (0.282 ns on Q and on QB worst, at ff, 1.98 V, -40 C, see below)

An output keeps its last read for at least the hold time tQH after the rising edge of its port's next read.
The hold ends at the first move of any bit of that port, which is the output leaving the rail that it held
by 10 % of the supply, and the dip of a repeated read is such a move. For example, at 1.98 V a bit at 1.98 V
has moved once it falls below 1.782 V.

The hold is shortest at the fast corner and, there, at the cold end. The rows ``output_hold`` and
``output_hold_b`` judge it at every corner and both temperature ends. The figures below are from
``read_access`` in the signoff run named in the table of rows (extracted column, every other block on its
schematic), and Q and QB agree within 0.1 ps. The hold ends when the latch opens on the global bit line,
which is still low from the precharge: an output that was high leaves its rail then, whether it goes on to a
0 or comes back in a repeated read of a 1, and an output that was low moves only when the global bit line
rises, later. The read waveform below shows such a dip at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - tQH at -40 C
     - tQH at 125 C
   * - ff, 1.98 V
     - 0.282 ns
     - 0.316 ns
   * - tt, 1.8 V
     - 0.377 ns
     - 0.373 ns
   * - sf, 1.62 V
     - 0.548 ns
     - 0.454 ns
   * - fs, 1.62 V
     - 0.475 ns
     - 0.462 ns
   * - ss, 1.62 V
     - 0.645 ns
     - 0.550 ns

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply VDD
     - 1.62 to 1.98 V
   * - junction temperature
     - -40 to 125 C
   * - process corners signed off
     - tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 125 C), sf_hot (1.62 V, 125 C) and
       fs_cold (1.62 V, -40 C). The access-time rows run every corner at both temperature ends, and the
       function rows at both supply ends.

In this PDK the skewed corners are the reverse of their names: sf has fast NMOS and slow PMOS, fs slow NMOS
and fast PMOS. So fs_cold is the hardest write and the slowest read stack against a strong keeper, and
sf_hot the strongest NMOS leakage against the weakest keeper and precharge.

Results
-------

The worst figure of each main row over the corners that it names. The figures are from the signoff run
named in the table of rows below, on the extracted column unless the source says otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - read access time, CLK to Q (port A)
     - at most 3.5 ns
     - 1.473 ns
     - ss_cold, -40 C
     - extracted column
   * - read access time, CLK to QB (port B)
     - at most 3.5 ns
     - 1.413 ns
     - ss_cold, -40 C
     - extracted column
   * - function, three patterns, critical row and column, each port
     - 0 errors
     - 0 errors, 93 bits
     - every corner, 1.62 and 1.98 V
     - extracted column
   * - function, whole macro at 100 MHz, each port
     - 0 errors
     - 0 errors, 768 bits
     - tt
     - 16 extracted columns
   * - droop of a line that must stay high, 50 ns
     - at most 150 mV
     - 8.04 mV
     - ff_hot
     - extracted column
   * - coupling from the other port's falling line
     - at most 150 mV
     - 7.24 mV
     - tt
     - extracted column
   * - read power, 100 MHz, port A alone reading words 0 and 1 in turn (alternating data, A0 the only
       address bit that toggles)
     - at most 0.8 mW
     - 0.727 mW
     - tt
     - 16 extracted columns
   * - read power, both ports reading words 0 and 1, each the other word
     - at most 1.6 mW
     - 1.392 mW
     - tt
     - 16 extracted columns
   * - leakage, clock stopped low, RE and REB low
     - at most 20 uA (5 uA stretch)
     - 3.68 uA
     - ff_hot
     - 16 extracted columns
   * - delay-bias wake-up, both biases
     - at most 5 ns
     - 2.82 ns
     - fs_cold
     - schematic
   * - model access time against the transistors, port A
     - within 15 %
     - 1.30 %
     - tt
     - model and extracted column
   * - model access time against the transistors, port B
     - within 5 %
     - 0.60 %
     - tt
     - model and extracted column
   * - model standby leakage, worst of three stopped states
     - at most 20 uA
     - 4.48 uA
     - ff_hot
     - model
   * - self-test, fault-free march with the model
     - 0 failures
     - 0 failures, 321 cycles
     - tt
     - RTL and model in Icarus
   * - self-test coverage, each of nine fault classes through each port
     - at least 90 %
     - 100 % (3,440 of 3,440)
     - tt
     - RTL and model in Icarus
   * - self-test collar, route violations and slack with 5 % derate
     - 0 violations, slack at least 0 ns
     - 0, setup 0.058 ns, hold 0.079 ns
     - slow (setup), fast (hold) Liberty
     - routed layout of curkey_bist

Read power grows with the address bits that toggle between reads, and port A reading words 0 and 15 in turn,
every address bit toggling, exceeds the 0.8 mW of the specification at tt in a hand run, not in CI, that
simulates the control logic's kit cells from their drawn layout, with the junction areas that the kit's cell
netlists in ``read_power`` leave out.

The model (rtl/curkey_model.sv) is a real-number SystemVerilog model of the macro for system simulation. It
takes its stage delays, forced-off windows and leakages from block runs at one corner, which the model bench
makes on the transistors and writes as a parameter file, and it runs in ngspice through d_cosim with Icarus.
Every interface element has explicit values (d_cosim delay 1 ps, ADC threshold at half supply with 1 ps
delay, DAC high level at the supply with 10 ps edges), and a stub of known 500 ps delay must measure
507 ps within 3 ps through the same interface.

Port B has its own stage delays, windows and bias leakage. The model bench reads both ports in each of its
block decks, port B on the other far word as in ``read_access``, and compares the model with the transistor
read access of the same run. In the model bench at tt of the signoff run named in the table of rows (the
model against the extracted column), port B read in 0.911 ns against 0.917 ns (0.60 %, against the 5 % of row
``model_agreement_b``), and port A in 0.941 ns against 0.953 ns (1.30 %). Every bit of both ports returned its
data.

The model's standby leakage is the sum of four parts, each taken from its block run at the worst of three
stopped states: the clock stopped low with RE and REB low, stopped high after a read, and stopped high after
a write with both read enables high. The model bench at ff_hot of the same signoff run gave:

.. list-table::
   :header-rows: 1

   * - Part
     - Blocks
     - Worst state
     - ff_hot
   * - array
     - sixteen extracted columns
     - after a write of zeros
     - 0.904 uA
   * - periphery
     - decoders, precharge generator and chains (3.170 uA), input latches (0.215 uA), sixteen write drivers
       and 32 output latches (0.126 uA)
     - clock stopped low
     - 3.512 uA
   * - port A bias
     - delay bias on its own supply
     - clock stopped high after a read
     - 0.034 uA
   * - port B bias
     - delay bias on its own supply
     - clock stopped high after a read
     - 0.034 uA
   * - total
     -
     -
     - 4.48 uA

Access time against temperature
-------------------------------

.. image:: access_time.png

Each corner is simulated at both temperature ends on the extracted column (``read_access`` in the signoff
run named in the table of rows). ``make access-plot`` draws it from that run's values.

Forced-off window against the delay code
----------------------------------------

.. image:: delay_window.png

``make delay-sweep`` on commit aa8408b ran ``read_access`` at the four codes at tt and ss_cold, both at
-40 C, and at fs_cold taken to 125 C, on the extracted column with every other block on its schematic.
``make window-plot`` draws each port's window over its own local bit line stage, port A solid and port B
dashed. The least window is 3.80, port A's at fs_cold, 125 C and code 11, against the 1.3 that a read
needs, so every code is usable on both ports.

.. list-table:: Forced-off window over the local bit line stage, make delay-sweep on commit aa8408b
   :header-rows: 1

   * - Corner
     - Port
     - 00
     - 01
     - 10
     - 11
   * - tt, 1.8 V, -40 C
     - A
     - 5.31
     - 5.03
     - 4.76
     - 4.64
   * - tt, 1.8 V, -40 C
     - B
     - 5.71
     - 5.38
     - 5.11
     - 4.97
   * - ss, 1.62 V, -40 C
     - A
     - 8.04
     - 7.30
     - 6.64
     - 6.35
   * - ss, 1.62 V, -40 C
     - B
     - 8.69
     - 7.89
     - 7.17
     - 6.87
   * - fs, 1.62 V, 125 C
     - A
     - 4.44
     - 4.11
     - 3.96
     - 3.80
   * - fs, 1.62 V, 125 C
     - B
     - 4.79
     - 4.42
     - 4.27
     - 4.09

From code 00 to code 11 the window shortens by 13 % at tt, 21 % at ss and 14 % at fs, on both ports.
Both chains give the same window (0.744 ns for port A and 0.742 ns for port B at fs, 125 C and code 11),
and port B's ratio is 7 to 8 % higher because its local bit line stage is shorter (0.181 against
0.196 ns there). The access time does not move with the code: at every code it is 0.928 ns on Q and
0.890 ns on QB at tt, 1.474 and 1.413 ns at ss, and 1.221 and 1.178 ns at fs, 125 C. The twelve runs
took 18 minutes of wall time, three at a time.

Leakage against temperature
---------------------------

.. image:: leakage.png

``make leakage-sweep`` on commit 5b8a55e ran the leakage bench on the whole macro with 16 extracted
columns and every other block on its schematic, clock stopped low and RE and REB low, at ff (1.98 V) at
-40, 27, 85 and 125 C and at tt (1.8 V) at 27 and 125 C. ``make leakage-plot`` draws it. Each figure is
the worse of the array holding all zeros and all ones.

.. list-table:: Macro leakage, make leakage-sweep on commit 5b8a55e
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 85 C
     - 125 C
   * - ff, 1.98 V
     - 0.030 uA
     - 0.217 uA
     - 0.944 uA
     - 3.67 uA
   * - tt, 1.8 V
     -
     - 0.057 uA
     -
     - 0.735 uA

The macro stays under the 5 uA stretch goal across the range. At ff and 125 C it agrees with the 3.68 uA
of the signoff run named in the table of rows. The six runs took 32 minutes of wall time, two at a time.

Read waveform
-------------

.. image:: read_access_tt.png

One read of a discharging value at tt and -40 C on the extracted column, drawn by ``make plots`` from the
waveforms of ``read_access`` in the signoff run named in the table of rows. The local bit line falls and the
global bit line rises while T is still low, and T rises well after the global bit line has switched.

The drawn column
----------------

.. image:: curkey_column.png

The two-port bit column is drawn by one Magic script (layout/curkey_column.tcl, bottom to the left): 9.10 by
71.16 um, with a 10T cell of 9.10 by 2.58 um (23.5 um2) drawn from rectangles and the keepers and NAND2s of
both ports placed from the PDK's own device generators. :doc:`curkey_column` describes the floorplan, the
cell and its drawing record. ``make layout-png`` draws the picture with KLayout.

.. include:: keeper_comparison.rst

March self-test
---------------

The macro can be tested at start-up by curkey_bist, a test collar that sits between the system and the
macro's pins. In normal operation it passes the system's address, data and enables straight through. A
rising BIST_START makes it drive the macro's pins itself for one March C- run over the sixteen words,
first with the solid background (0000 and FFFF) and then with the checkerboard (5555 and AAAA). Every read
reads one word through both ports, and the collar compares Q and QB with the expected word.

.. list-table::
   :header-rows: 1
   :widths: 16 8 60

   * - Pin
     - Direction
     - Function
   * - CLK, RST_N
     - in
     - the macro's clock and reset. RST_N low returns the collar to pass-through.
   * - BIST_START
     - in
     - a rise, seen at a falling edge of CLK, starts the march
   * - BIST_DONE
     - out
     - high from the falling edge after the last read until the next start
   * - BIST_FAIL
     - out
     - high from the first wrong word on either port until the next start
   * - A, D, WE, RE, AB, REB
     - in
     - the system's pins of the macro, passed through outside the march
   * - MACRO_A, MACRO_D, MACRO_WE, MACRO_RE, MACRO_AB, MACRO_REB
     - out
     - to the macro's pins of the same names without the prefix
   * - Q, QB
     - in
     - the macro's read data of port A and port B

The collar works on the falling edge of CLK. At each falling edge it sets the next cycle's address, data
and enables, half a period ahead of the rising edge that latches them, and compares the word of the read
in progress, which has been valid for at least 1.5 ns by then. It raises RE and REB at the falling edge
where it sees BIST_START and holds both high until after the last read, so the first cycle wakes both
delay-chain biases and WE's priority makes each write cycle a write. A march is that wake cycle and 320
operations (160 writes and 160 reads), so BIST_DONE rises 321 cycles after the start edge, 3.21 us at
100 MHz, of which the operations take 3.2 us.

.. list-table::
   :header-rows: 1

   * - Collar pins
     - Edge of CLK
     - Timing
   * - A, D, WE, RE, AB, REB
     - rising
     - settle at least 2.5 ns before it (the collar's multiplexer takes up to 0.72 ns of the macro's 1.5 ns
       setup in the slow Liberty view), hold at least 0.3 ns after it
   * - BIST_START
     - falling
     - settle at least 2.5 ns before it, hold at least 0.3 ns after it
   * - RST_N, release
     - falling
     - settle at least 2.5 ns before it, hold at least 2.0 ns after it; asserting it is not timed
   * - BIST_DONE, BIST_FAIL
     - falling
     - change after it, and are settled 1.5 ns before the next rising edge

The collar's CLK pin must switch with the macro's CLK, since its compare of Q and QB uses the delay of its
own clock tree. The routed collar is 281 sky130_fd_sc_hd cells, 39 of them flops, in 2,448.6 um2 without tap
and fill cells (``flow_bist`` on commit 249153f, described in :doc:`self_test`).

The logic bench runs the collar around the real-number model in Icarus and injects faults between the
model's outputs and the collar, once through each port. :doc:`self_test` describes the march, the fault
models and the chosen faults. The coverage below is from ``signoff sim signoff/curkey.toml logic_bench
--corner tt`` on commit 98289b4 (RTL and model, no transistors). The same run gave no failure of the
march's own checks (its length, its enables and the fault-free result) and a march of 321 cycles.

On the transistors, ``make march`` runs the collar in d_cosim around the whole macro at tt, the sixteen
columns on their extraction and every other block on its schematic. In a hand run on commit bccc46f the
fault-free march ended with BIST_DONE high from 3.2251 us (321.01 cycles after the start edge) and BIST_FAIL
low, in 9,968 s of one ngspice thread. ``make march-broken``, the same run with word 5's port A read device
of column 7 open, raised BIST_FAIL at 615.1 ns, at cycle 60, the first read of a 1 in that word, in 1,971 s.

.. list-table::
   :header-rows: 1

   * - Fault class
     - Injected
     - Detected
   * - stuck-at 0
     - 512
     - 512
   * - stuck-at 1
     - 512
     - 512
   * - rising transition
     - 512
     - 512
   * - falling transition
     - 512
     - 512
   * - address
     - 96
     - 96
   * - inversion coupling between words
     - 192
     - 192
   * - idempotent coupling between words
     - 384
     - 384
   * - inversion coupling between bits of a word
     - 240
     - 240
   * - idempotent coupling between bits of a word
     - 480
     - 480

Each class must have at least 90 % of its faults detected, and every class was detected in full.

Rows of the specification
-------------------------

Every row of signoff/curkey.toml and signoff/column.toml at every corner and condition at which it runs,
with the source of each figure. "Extracted column" means the bench simulates the Magic extraction of
curkey_column with every other block on its schematic. "Model" means the real-number model in d_cosim
against the transistors, "RTL and model in Icarus" the logic bench (the input latches, and the self-test
collar around the model), and "routed layout" the Liberty timing of curkey_ctrl or curkey_bist after the
stock flow.
``make datasheet-rows`` writes the tables from the values of a signoff run, and each table names its run.

.. include:: datasheet_rows.rst
