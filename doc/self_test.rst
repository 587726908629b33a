March self-test
===============

curkey_bist (rtl/curkey_bist.sv) is a test collar between the system and the macro's pins. In normal
operation it passes the system's A, D, WE, RE, AB and REB straight to the macro. A rising BIST_START makes it
drive those pins itself for one March C- run over the sixteen words, and it compares every word that the
macro returns on Q and QB. The macro and its transistor benches are not changed by the collar.

Pins
----

============= ========= ===============================================================================
Pin           Direction Function
============= ========= ===============================================================================
CLK           in        the macro's clock; the collar works on its falling edge
RST_N         in        asynchronous reset, active low; returns the collar to pass-through
BIST_START    in        a rising level, seen at a falling edge of CLK, starts the march
BIST_DONE     out       high from the falling edge after the last read until the next start
BIST_FAIL     out       high from the first wrong word of either port until the next start
A, D, WE      in        system write address and data, write enable, and port A's read address
RE, AB, REB   in        system read enables and port B's read address
MACRO_A ...   out       MACRO_A, MACRO_D, MACRO_WE, MACRO_RE, MACRO_AB and MACRO_REB to the macro's pins
Q, QB         in        the macro's read data, port A and port B
============= ========= ===============================================================================

The march
---------

The march is March C- over words 0 to 15, first with the solid background (0 is 0000, 1 is FFFF) and then
with the checkerboard (0 is 5555, 1 is AAAA), so neighbouring bits of one word also hold unlike values.

======= ========== ====================
Element Order      Operations per word
======= ========== ====================
M0      up         write 0
M1      up         read 0, write 1
M2      up         read 1, write 0
M3      down       read 0, write 1
M4      down       read 1, write 0
M5      up         read 0
======= ========== ====================

Every read reads the same word through both ports, and a read and a write never share a cycle, so one
background takes 160 cycles (80 writes and 80 reads). The collar sets each cycle's address, data and enables
at the falling edge before it, and compares Q and QB at the falling edge after the read, when both have been
valid for at least 1.5 ns.

RE and REB rise at the falling edge where BIST_START is seen, one full cycle before the first write, and stay
high until after the last read. This cycle wakes both delay-chain biases, which need 5 ns before a read, and
WE's priority makes every write cycle of the march a write. It counts as a read of word 0 at the pins but is
not compared. So the march is 321 cycles from the start edge to BIST_DONE (one wake cycle and 320
operations), 3.21 us at 100 MHz, of which the operations take 3.2 us.

Verification
------------

The logic bench (logic_bench in signoff/curkey.toml) runs the collar around the real-number model and its
input latches (curkey_model with curkey_ctrl) in Icarus. Every march is judged at the macro's pins. It must
take exactly 321 cycles, with one wake cycle (RE and REB high, WE low) followed by 160 writes and 160 reads,
every read being a read of both ports at one word. RE or REB falling between the first and the last read is a
failure. The fault-free march must also end with BIST_DONE high and BIST_FAIL low. These checks apply to
every march of the run, with or without a fault, and their total is the figure bist_failures.

Faults are injected by the bench and never by the product. A fault injector sits between the model's Q and QB
and the collar's inputs. It keeps a clean shadow of the array and a faulty one, both updated from WE, A and D
as the macro latches them at the rising edge. Each fault is run once through port A and once through port B.
The chosen port returns the model's word with the difference between the faulty and the clean shadow flipped
in, so it returns the faulty word with the model's own timing, and the other port returns the model's data.
The collar and both shadows are reset before each fault, and all faults run in one simulation.

The fault models are the usual ones for a march test. A transition needs a known old value, so a write after
the shadows are cleared moves nothing.

================== ===============================================================================
Class              Behaviour in the faulty shadow
================== ===============================================================================
stuck_at_0, 1      the cell always reads and holds 0 (1)
transition_rising  a write of 1 to the cell holding 0 leaves it at 0
transition_falling a write of 0 to the cell holding 1 leaves it at 1
address            writes and reads of word x reach word y instead, so word x is never stored
inversion_words    a rising (or falling) write of the aggressor cell inverts the same bit of the victim word
idempotent_words   a rising (or falling) write of the aggressor cell forces that bit of the victim word to 0 (or 1)
inversion_bits     a write that makes the aggressor bit rise (or fall) inverts its neighbour in the same word
idempotent_bits    a write that makes the aggressor bit rise (or fall) forces its neighbour to 0 (or 1)
================== ===============================================================================

For a coupling inside one word, the aggressor and the victim are written by the same write. The bench takes
the value that this write gives the victim and then applies the fault to it, so the victim ends up inverted
from the written value, or at the forced value.

The faults of each class are a fixed set, run through both ports:

- the single-cell classes, every one of the 256 cells,
- the word classes, 24 unordered word pairs drawn with Verilog's $random from seed 1 and run in both orders
  (aggressor first, then victim first), coupled at bit (x + y) mod 16, so both orders share their bit. The
  pairs are (0, 8), (6, 12), (14, 7), (6, 3), (3, 15), (7, 9), (14, 5), (13, 1), (14, 15), (12, 9), (3, 12),
  (12, 15), (0, 1), (15, 1), (6, 10), (3, 7), (5, 8), (4, 14), (8, 11), (5, 1), (11, 0), (1, 3), (5, 15) and
  (2, 9), and the bench prints them in its log,
- the bit classes, each of the 15 pairs of neighbouring bits in both directions, in word 0 and in word 15.

Inversion coupling is run for a rising and a falling aggressor, and idempotent coupling for all four of
<up;0>, <up;1>, <down;0> and <down;1>. logic_bench.py holds the expected number of faults in each class and
stops with an error if the bench injected any other number. Each class has a row in signoff/curkey.toml
(bist_stuck_at_0 and so on) that needs at least 90 % of its faults detected, and bist_fault_free needs
bist_failures to be 0.

Coverage
--------

From ``signoff sim signoff/curkey.toml logic_bench --corner tt --out build/try/bist`` on commit 98289b4, with
the model's typical defaults:

================== ======== ======== ==========
Class              Injected Detected Share
================== ======== ======== ==========
stuck_at_0         512      512      100 %
stuck_at_1         512      512      100 %
transition_rising  512      512      100 %
transition_falling 512      512      100 %
address            96       96       100 %
inversion_words    192      192      100 %
idempotent_words   384      384      100 %
inversion_bits     240      240      100 %
idempotent_bits    480      480      100 %
================== ======== ======== ==========

The same run gave bist_failures = 0 and bist_cycles = 321. The whole logic bench (the model bench, both reset
tests and this one) took 46.7 s of wall time, most of it the 3,441 marches of the self-test bench
(one fault-free and 3,440 with a fault).

Misses
------

The run above had no escape, so no fault is listed as a miss. The bench prints every escape as an ESCAPE
line in its log (bist.log in the run folder), with its class, port, cells and direction. An escape found
later is listed here with its analysis, and its fault stays in the set.

Planted fault
-------------

tests/faults/bist_descending_up.patch makes both descending elements count up, a slip in the address of
the next operation. The march keeps its length and passes on a good array, so bist_fault_free still passes.
In a copy of commit 98289b4 with the patch applied, the same command gave bist_idempotent_words 50 % (192 of 384). The
192 escapes were <up;1> and <down;0> with the aggressor above the victim and <up;0> and <down;1> with the
aggressor below, in equal numbers on both ports. Every other class stayed at 100 %, and the fault's entry in
signoff/curkey.toml names bist_idempotent_words.

On the transistors
------------------

``make march`` runs the collar in d_cosim (Icarus) around the whole two-port macro on its transistors at tt
(benches/march.sp, the sixteen columns on their Magic extraction and every other block on its schematic). The
ADC bridges (half the supply, 1 ps delay) and d_cosim's own delay (1 ps) have the model bench's values. The
DAC bridges swing from 0 to the supply with 100 ps edges, where the model bench's have 10 ps. The collar
drives every macro pin through 1 kohm, like every bench's pin drive. CLK runs at 100 MHz, RST_N pulses low at
1 ns and BIST_START rises at 8 ns. The bench measures when BIST_DONE rises, BIST_DONE and BIST_FAIL at the end
of the run, and the march's length in cycles from the falling edge that sees BIST_START.

``make march-broken`` runs the same bench on a copy of the array whose column 7 is a copy of the extracted
column with the drain of word 5's port A read device moved off the local bit line, so that read stack is
open. The copy is made by make from the extraction, and its first lines say that it is a deliberate test
bug. The run stops once BIST_FAIL rises.

Both runs are too long for CI and are hand runs of benches/march_runs.toml, with one ngspice thread each.
They ran side by side in a clean worktree of commit bccc46f, whose collar, macro and benches are those of
the commit that the README names:

============== ========================= =================================== ========== ==============
Run            BIST_DONE                 BIST_FAIL                           Cycles     Wall time
============== ========================= =================================== ========== ==============
march          rose at 3.2251 us, high   low to the end                      321.01     9,968 s
march_broken   not reached               rose at 615.1 ns, in cycle 60.01    stopped    1,971 s
============== ========================= =================================== ========== ==============

The fault-free march met its rows march_done, march_pass and march_cycles. Cycle 60 is M2's read of word 5,
the first read of a 1 in that word: M1's read of 0 there passed, so the open stack reads as a 0 through port
A, as expected, and march_broken_caught was met. The largest ngspice process was 3,988 MB, against the macro
bench's 3,906 MB. An earlier pair on commit 7c50c80, whose collar set BIST_FAIL from one compare flop rather
than the per-bit flags described under "Stock flow", gave the same four figures in 8,771 s and 1,650 s.

Stock flow
----------

curkey_bist goes through the kit's stock OpenROAD flow to a routed sky130hd layout, by the same script as
curkey_ctrl (``python3 benches/flow.py curkey_bist``, the flow_bist bench in signoff/curkey.toml). The
configuration is flow/curkey_bist.mk and the constraints are flow/curkey_bist.sdc. Repair and timing use the
same two Liberty views as curkey_ctrl, ss_n40C_1v60 (slow) and ff_n40C_1v95 (fast), with the same repair
margins (0.05 ns setup, 0.1 ns hold) and a 5 % derate on cells and nets, early and late. The core is 30 %
utilised and routes cleanly. The flow does not buffer the ports, because an input or output buffer adds a
stage to the pass-through and to the compare of Q and QB, and the pins are short nets to the macro and to
the system logic beside it.

Constraints
~~~~~~~~~~~

CLK is the collar's clock, and the collar launches and captures on its falling edge. The macro's pins and
its read data are timed against the rising edge, at 100 MHz.

=================================== ============= ======================================================
Pins                                Edge of CLK   Constraint
=================================== ============= ======================================================
Q, QB                               rising        arrive 3.5 ns after it (access time), hold 0.1 ns
MACRO_A, MACRO_D, MACRO_WE, ...     rising        reach the macro 1.5 ns before it, hold 0.3 ns after it
BIST_DONE, BIST_FAIL                rising        as the MACRO_ pins
A, D, WE, RE, AB, REB               rising        settle 2.5 ns before it, hold 0.3 ns after it
BIST_START                          falling       settle 2.5 ns before it, hold 0.3 ns after it
RST_N, release                      falling       settle 2.5 ns before it, hold 2.0 ns after it
=================================== ============= ======================================================

In normal operation the system's pins reach the macro through the collar's multiplexer, which is
combinational. The system must therefore settle earlier than the macro's own 1.5 ns of setup, and the collar
needs 2.5 ns, which leaves the multiplexer 1.0 ns. Its slowest arc (WE through a mux2_2) took 0.716 ns in the
slow view in the run below, and 0.15 ns in the fast view. The system holds for the pins' own 0.3 ns, so the
multiplexer's least delay is all of the hold margin. BIST_START and the release of RST_N go straight to
falling-edge flops. The removal time of dfrtn_1 in the slow view is about 1.3 ns and the clock tree adds about
0.6 ns, so RST_N must be held 2.0 ns past the falling edge. Asserting RST_N is not timed.

The system's pins are driven by a buf_2, and Q and QB by an inv_2, which is about the strength of the output
latch's last inverter (2.52 um PMOS, 1.26 um NMOS). Every MACRO_ pin carries 5 fF, a dlymetal6s2s_1 of
curkey_ctrl (1.5 fF) over a short wire. MACRO_RE and MACRO_REB carry 8 fF, because they also drive the
enable inverter of a delay bias (1.26 um of gate). BIST_DONE and BIST_FAIL carry 10 fF of system logic.

The flow inserts a clock tree on CLK, and in the run below it delays the falling edge by about 0.59 ns at
the collar's flops in the slow view. The compare of Q and QB uses that delay, so the collar's CLK pin must
switch with the macro's CLK.

Results
~~~~~~~

From ``signoff sim signoff/curkey.toml flow_bist --corner tt --out build/run/flow_bist`` on commit 249153f.
The corner tt only names the run, since the flow times its own Liberty views.

===================================== ==========
Figure                                Value
===================================== ==========
route_violations                      0
setup_slack_slow_ns                   0.0577
hold_slack_slow_ns                    0.2230
setup_slack_fast_ns                   0.8385
hold_slack_fast_ns                    0.0788
bist_cells                            281
bist_area_um2                         2448.6
system_settle_ns                      2.5
reset_hold_ns                         2.0
===================================== ==========

bist_cells and bist_area_um2 are the routed standard cells without the 99 tap cells and the fill cells,
from the flow's final metrics. Of the 281 cells, 39 are flops. The worst setup path in the slow view is the
compare of QB[4] into its mismatch flag, and the worst hold path in the fast view is MACRO_D[10] through the
multiplexer. The whole bench took 1 minute 45 seconds of wall time with NUM_CORES=2, of which detailed
routing took 29 s and global routing with its repair 19 s.

The collar compares Q and QB bit by bit into sixteen sticky flags, and BIST_FAIL is the OR of the flags. A
single compare into one flop took 1.84 ns after Q in the slow view and missed setup by 0.24 ns (see "Collar
misses setup and hold in the slow Liberty view" in failures/). The flags set at the same falling edge as that
flop did, so BIST_FAIL still rises in the cycle after the wrong read.
