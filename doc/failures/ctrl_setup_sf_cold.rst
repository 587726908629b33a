Input latches settle late at sf, -40 C
======================================

The crossing run of ctrl_hold at sf, -40 C and 1.62 V (``make crossings``, run folder
``build/crossings/sf_cold``, schematic) missed both rows of the input latches: setup_ns = 1.37 against
1.2 ns, and hold_errors = 6 with a disturbance of 37 % of VDD. At the locked corners the same bench gives at
most 1.06 ns (sf_hot) and no hold error.

Cause. The hold errors are not a late input getting through. In a scratch rerun of that deck with the
waveforms written out, the six errors are rising address bits (A1 and A3 at the first two edges, A0 and A2 at
the last) whose latched outputs cross half supply 0.13 ns before the clock edge and are still at 1.02 V at
the edge. They finish at the new value, but the bench measures the disturbance from the edge onwards and
takes the rest of the rise as a disturbance. So both rows miss for one reason: the path from a pin through
the kit delay cell (sky130_fd_sc_hd dlygate4sd3_1) and the latch is too slow when the PMOS are at their
weakest. The delay cell has two stages of 0.5 um long devices, and on every edge one of them must rise
through its high-threshold PMOS. The kit's sf corner has the slow PMOS, and at -40 C they are slower still.

Fix. The RTL now places the shorter dlygate4sd2_1 (0.18 um long middle stages) ahead of every latch. It was
first tried in scratch reruns of the same ctrl_hold decks with the cell swapped in the netlist by hand, which
gave the second and third columns below with the bench's own OPEN still falling up to 0.23 ns after CLK.
After the RTL change, ``signoff sim signoff/curkey.toml ctrl_hold`` at the locked corners and at sf, -40 C
gave the same setup figures and no hold error, and ``make crossings`` gave 0.93 ns and no hold error at
that crossing. The crossing stays in the configuration as the rows ``input_setup_sf_cold`` and
``input_hold_sf_cold``.

.. list-table::
   :header-rows: 1

   * - Corner
     - setup_ns, dlygate4sd3_1
     - setup_ns, dlygate4sd2_1
     - hold_errors, dlygate4sd2_1
     - worst disturbance, dlygate4sd2_1
   * - sf, -40 C, 1.62 V
     - 1.367
     - 0.932
     - 0
     - 4.0 %
   * - tt
     - 0.803
     - 0.548
     - 0
     - 0.1 %
   * - ss_cold
     - 1.002
     - 0.917
     - 0
     - 3.2 %
   * - ff_hot
     - 0.627
     - 0.439
     - 0
     - 0.1 %
   * - sf_hot
     - 1.058
     - 0.701
     - 0
     - 0.3 %
   * - fs_cold
     - 0.901
     - 0.596
     - 0
     - 0.1 %

The dlygate4sd3_1 column at the locked corners is from ``signoff sim signoff/curkey.toml ctrl_hold`` on the
schematic. The shorter cell leaves less hold margin against a late OPEN, which the ``open_close`` row bounds
at 0.2 ns, and ``critical`` changes the pins 0.3 ns after every edge at every corner and both supplies.
