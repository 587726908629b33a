Timing and run time
===================

Access-time budget
------------------

The read path is the clock to the far-end read word line, the word line to the local bit line at half supply,
the NAND2 to the global bit line, and the latch to Q. The forced-off window runs beside it, from the replica
word line RQ to T at the far column, and must outlast the local bit line's discharge. The table holds the plan's
budget and the schematic figures of ``read_access_schematic`` at the locked corners, each the worse of -40 C
and 125 C. Every figure below is from the schematic netlists with estimated wire loads, none from a layout.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget, worst corner (ns)
     - Typical target (ns)
     - tt (ns)
     - Worst (ns)
     - Worst at
   * - decoder, clock to far-end read word line
     - 1.20
     - 0.60
     - 0.35
     - 0.55
     - ss_cold, -40 C
   * - local bit line
     - 0.65
     - 0.25
     - 0.07
     - 0.12
     - ss_cold, 125 C
   * - global bit line
     - 0.35
     - 0.15
     - 0.16
     - 0.27
     - ss_cold, -40 C
   * - latch into 20 fF
     - 0.60
     - 0.30
     - 0.18
     - 0.30
     - ss_cold, -40 C
   * - read path, schematic
     - 2.80
     - 1.30
     - 0.80
     - 1.22
     - ss_cold, -40 C
   * - forced-off window over the local bit line stage
     - at least 1.3
     -
     - 5.6
     - 5.2 (least)
     - ff_hot, 125 C

The typical column is the worse of -40 C and 125 C at tt. The global bit line is the stage with the least
room: its NAND2 pulls up through high-threshold PMOS, and at ss_cold it takes 0.27 of its 0.35 ns before any
wiring of a drawn column is added. The window is long against the local bit line (0.51 ns against 0.07 ns
at tt), which costs nothing in speed, because the read path does not wait for T, and little in droop.

A read of a stored 1 after a 0 at tt and -40 C, from the CI run of ``read_access_schematic``, is shown
below (``make bench-read_access_schematic plots`` draws it again). The local bit line
falls and the global bit line switches well before T rises, so the selected stack never meets the keeper.

.. image:: read_access_tt.png

Delay codes
-----------

DLY selects the legs of the delay chain, and the window must outlast the local bit line at every code.
``make delay-sweep`` runs ``read_access_schematic`` at the four codes at tt and ss_cold at -40 C and at
fs_cold taken to 125 C. The figures below are from that target's run on the schematic, the window first and
its ratio to the local bit line stage after it. Every code keeps more than 5.7 times the stage, so none has
to be marked unusable. The span between codes is narrow, about 16 % of the default window.

.. list-table::
   :header-rows: 1

   * - Code
     - tt, -40 C
     - ss_cold, -40 C
     - fs_cold, 125 C
   * - 00
     - 0.545 ns, 8.3
     - 1.434 ns, 13.2
     - 0.758 ns, 6.9
   * - 01 (default)
     - 0.510 ns, 7.7
     - 1.293 ns, 11.8
     - 0.696 ns, 6.3
   * - 10
     - 0.479 ns, 7.3
     - 1.163 ns, 10.6
     - 0.668 ns, 6.1
   * - 11
     - 0.463 ns, 7.0
     - 1.107 ns, 10.1
     - 0.638 ns, 5.8

Run time
--------

Before the benches were planned, the whole-macro and critical benches were run with their pin drive cut to
a few cycles (``make timing`` does the four-cycle case), one ngspice thread each, on this 8-core machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Peak memory
   * - whole macro, 4 cycles, tt
     - 56 s
     - 3.0 GB
   * - whole macro, 12 cycles, tt
     - 116 s
     - 3.0 GB
   * - critical, 4 cycles, tt, both supplies side by side
     - 32 s
     - 1.7 GB each
   * - critical, 12 cycles, ss_cold, both supplies side by side
     - 79 s
     - 1.7 GB each

These probes ran before the PMOS were moved to the high-threshold device, which does not change the device
count.

The set-up before the first time step is about half a minute, far below the plan's worry, because the
combined model library is used and only the needed nodes are saved. A cycle of the whole macro costs about
7.5 s at tt.

CI time
-------

The table is from one whole run of ``.ci/run`` in a clean clone on this 8-core machine, in which signoff ran up
to eight simulations side by side. Each run's time is its wall time there, so it includes the slowing of a
shared machine. The whole of ``.ci/run`` took 24 minutes, 2 s of it for the build and the tests and 1442 s
for ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time of one run
     - CPU minutes in all
   * - macro (96 cycles, 3970 devices)
     - 1
     - 919 s
     - 15.3
   * - critical (96 cycles, critical view of 2260 devices)
     - 10
     - 497 to 678 s
     - 94.8
   * - read_access_schematic
     - 10
     - 157 to 182 s
     - 27.4
   * - read_access (needs the extracted column)
     - 10
     - fails at once while the column is not drawn
     - 0
   * - read_power, leakage
     - 1, 1
     - 146 s, 219 s
     - 6.0
   * - bias_wake, periphery, ctrl_hold, out_latch
     - 5 each
     - 16 to 94 s
     - 17.1
   * - droop, lbl
     - 1, 5
     - 7 s
     - 0.7
   * - cell_mismatch
     - 40
     - 13 to 17 s
     - 9.7

The critical runs set the length of CI: ten of them at eight to eleven minutes each. The whole-macro benches
peak at about 3 GB each and the critical ones at 1.7 GB, so eight side by side stay well inside 24 GB.
