Routed input latches miss setup and hold at the slow corner
===========================================================

The flow bench (``signoff sim signoff/curkey.toml flow``, run folder ``build/flow_work/base``) timed the
routed curkey_ctrl in the kit's slow Liberty view (ss_n40C_1v60) at -0.331 ns of setup slack and -0.012 ns
of hold slack. The fast view (ff_n40C_1v95) met both, with 0.728 ns of setup and 0.061 ns of hold.

Cause. The two misses have separate causes. The setup miss is the path from a pin through the open latch
to its output, which must settle within 1.2 ns. On AL it took 0.43 ns from the pin through the
dlygate4sd2_1 delay cell and 1.10 ns through the dlxtp_1 latch into the 25 fF of decoder gates, so 1.53 ns.
The latch is open while the pins settle, so the clock plays no part in this path, and dlxtp_1 is the
kit's only positive latch without reset. The hold miss came from the flow's clock tree. CTS put two levels
of clock buffers on OPEN, which delayed it by about 0.6 ns at ss, -40 C, so the latches closed late. The
macro has no such tree, because the precharge generator's NOR drives the latch gates directly. Hold repair
then stopped because setup already failed.

Fix. Three attempts were made, each followed by a run of the flow bench. The figures are Liberty timing of
the routed layout, slacks in ns.

.. list-table::
   :header-rows: 1

   * - Run folder
     - Change
     - route_violations
     - setup, slow
     - hold, slow
     - setup, fast
     - hold, fast
     - delay_cells
   * - ``base``
     - none
     - 0
     - -0.3309
     - -0.0124
     - 0.7280
     - 0.0609
     - 22
   * - ``attempt1``
     - outputs buffered by the flow
     - 0
     - -0.2914
     - -0.0106
     - 0.7435
     - 0.0619
     - 22
   * - ``attempt2``
     - no clock tree on OPEN, outputs still buffered
     - 0
     - -0.2927
     - 0.5097
     - 0.7432
     - 0.2114
     - 22
   * - ``attempt3``
     - shorter delay cell and strong latches in the RTL, no tree, outputs unbuffered
     - 0
     - 0.0577
     - 0.3310
     - 0.8533
     - 0.1662
     - 22

In the first attempt the flow buffered the outputs (``buffer_ports -outputs``, with buf_4 resized to buf_6
by repair). The latch then drives a buffer and the buffer drives the load, which gained only 0.04 ns.

In the second attempt ``flow/pre_cts.tcl`` tells CTS to skip OPEN, so OPEN runs from the SDC's inv_4
driver straight onto the latch gates, as in the macro. Its latency at the slow corner fell to 0.27 ns,
including the 0.2 ns allowed for OPEN itself, and both hold slacks became comfortable. Setup did not move.

In the third attempt the RTL changed in two ways. Every delay cell is now dlymetal6s2s_1, the kit's
shortest delay cell, at about 0.25 ns in the slow view against 0.46 ns for dlygate4sd2_1. The address and
data latches are now dlxtn_4, the kit's strong negative latch, on OPEN inverted by one clkinv_4. The
enables keep their inferred reset latch on OPEN, because they drive only 10 fF. The dlxtn_4 drives the
decoder load itself, so the flow no longer buffers the outputs, since a buffer there only adds a stage.
``flow/dont_touch.tcl`` marks the inverter dont-touch as well, so CTS cannot clone it next to each latch,
and ``benches/flow.py`` checks that the routed netlist still holds it. On AL the path now takes 0.20 ns to
the latch input and 0.94 ns through the latch, so 1.14 ns.

Every figure of the transistor bench moved with the RTL, so ``make all`` and then ``signoff sim
signoff/curkey.toml ctrl_hold`` were run at the five corners and at sf, -40 C (run folders
``build/flow_work/ctrl_base_*`` before, ``build/flow_work/ctrl_*`` after, schematic). Every run gave
hold_errors = 0, and setup improved at every corner. OPEN now falls earlier in the bench, because it drives
one inverter instead of 22 latch gates.

.. list-table::
   :header-rows: 1

   * - Corner
     - setup_ns before
     - setup_ns after
     - open_fall_ns before
     - open_fall_ns after
   * - tt
     - 0.548
     - 0.380
     - 0.195
     - 0.129
   * - ss_cold
     - 0.917
     - 0.701
     - 0.235
     - 0.159
   * - ff_hot
     - 0.439
     - 0.288
     - 0.184
     - 0.119
   * - sf_hot
     - 0.701
     - 0.530
     - 0.213
     - 0.141
   * - fs_cold
     - 0.596
     - 0.425
     - 0.234
     - 0.156
   * - sf, -40 C
     - 0.932
     - 0.680
     - 0.169
     - 0.115

The shorter delay costs hold margin against a late OPEN. To measure it, scratch copies of the ctrl_hold run
decks were rerun with the OPEN wire estimate raised from 10 fF to between 30 and 40 fF. Before the change,
the latches held at ss_cold with OPEN falling 0.346 ns after CLK and failed at 0.401 ns. After it, they hold
up to 0.287 ns at ss_cold and 0.281 ns at fs_cold, and fail at 0.298 ns and 0.292 ns. The ``open_close``
row keeps OPEN within 0.2 ns of CLK, so about 0.08 ns of margin is left. ``signoff sim signoff/curkey.toml
critical`` at ss_cold and fs_cold (run folders ``build/flow_work/critical_ss_cold`` and
``build/flow_work/critical_fs_cold``) read all 93 bits without error at 1.62 and 1.98 V with the pins
changing 0.3 ns after every edge. The critical bench was not run at the other corners. The logic bench
(``build/flow_work/logic``) gave failures = 0 and unknown_outputs = 0, and a rerun of the flow bench on the
final files (``build/flow_work/final``) repeated the figures of the third attempt.
