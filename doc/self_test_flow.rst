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
combinational. The system must therefore settle earlier than the macro's own 1.5 ns of setup, and we ask for
2.5 ns, which leaves the multiplexer 1.0 ns. Its slowest arc (WE through a mux2_2) took 0.716 ns in the slow
view in the run below, and 0.15 ns in the fast view. The system holds for the pins' own 0.3 ns, so the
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
