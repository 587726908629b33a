Timing and run time
===================

Access-time budget
------------------

The read path is the clock to the far-end read word line, the word line to the local bit line at half supply,
the NAND2 to the global bit line, and the latch to Q. The forced-off window runs beside it, from the replica
word line RQ to T at the far column, and must outlast the local bit line's discharge.

We judge the drawn column against a schematic reference. The reference is curkey_column with estimated wire
loads of 4 fF on each local bit line, 6 fF on the global bit line and 10 fF on each write bit line, placed in
column 15 of the critical array under the name curkey_column_reference. Because of that name, signoff never
puts the extracted netlist in its place, so the reference stays a schematic after the layout is listed.
``make reference`` builds the reference column and array from the plain column and its estimates, and runs the
read_access deck on them at the five locked corners, each at -40 C and 125 C. It is a hand run and not part of
CI.

The table holds the plan's budget, the schematic reference and the extracted column. The reference figures are
from one run of ``make reference`` (build/reference/, one folder per corner, at most three simulations at
once), each the worse of -40 C and 125 C. The extracted figures will come from read_access in CI once the
configuration lists the column's layout, and the stage rows of the specification judge those.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget, worst corner (ns)
     - Typical target (ns)
     - Schematic reference, tt (ns)
     - Schematic reference, worst (ns)
     - Worst at
     - Extracted, tt (ns)
     - Extracted, worst (ns)
   * - decoder, clock to far-end read word line
     - 1.20
     - 0.60
     - 0.39
     - 0.55
     - ss_cold, -40 C
     - to be measured
     - to be measured
   * - local bit line
     - 0.65
     - 0.25
     - 0.08
     - 0.12
     - ss_cold, 125 C
     - to be measured
     - to be measured
   * - global bit line
     - 0.35
     - 0.15
     - 0.16
     - 0.27
     - ss_cold, -40 C
     - to be measured
     - to be measured
   * - latch into 20 fF
     - 0.60
     - 0.30
     - 0.19
     - 0.30
     - ss_cold, -40 C
     - to be measured
     - to be measured
   * - read path, clock to latched Q
     - 2.80
     - 1.30
     - 0.80
     - 1.22
     - ss_cold, -40 C
     - to be measured
     - to be measured
   * - forced-off window over the local bit line stage
     - at least 1.3
     -
     - 5.6 (least)
     - 5.2 (least)
     - ff_hot, 125 C
     - to be measured
     - to be measured

The global bit line is the stage with the least room on the reference: its NAND2 pulls up through
high-threshold PMOS, and at ss_cold it takes 0.27 of its 0.35 ns before the drawn wiring replaces the
estimates. The window is long against the local bit line (0.51 ns against 0.07 ns at tt and -40 C), which
costs nothing in speed, because the read path does not wait for T, and little in droop. In the same run every
read returned its data at all ten points, T rose at least 0.19 ns after the global bit line had switched
(ff_hot, -40 C), and at least 3.0 ns before the clock fell (ss_cold, -40 C).

A read of a stored 1 after a 0 at tt and -40 C is shown below. It was drawn from an earlier CI run of the same
schematic column with its estimated wires, and ``make reference plots`` draws it again from the reference run.
The local bit line falls and the global bit line switches well before T rises, so the selected stack never
meets the keeper.

.. image:: read_access_tt.png

Delay codes
-----------

DLY selects the legs of the delay chain, and the window must outlast the local bit line at every code.
``make delay-sweep`` runs the schematic reference at the four codes at tt and ss_cold at -40 C and at fs_cold
taken to 125 C. The figures below are from an earlier run of that target on the same schematic column with its
estimated wires, and the sweep has not been run again on the reference. The window comes first and its ratio to
the local bit line stage after it. Every code keeps more than 5.7 times the stage, so none has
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

Read mismatch
-------------

Mismatch moves the read stack, the keeper and the delay chain of a column apart, so the window must stay at
least 1.3 times the local bit line stage in every sample, not only at the nominal corners.
``make read-mismatch`` runs read_access with 20 mismatch samples at fixed seeds (10001 to 10020) at ss_cold
and at fs_cold, with one run folder per corner under build/mismatch/read_access/. Its configuration holds the window
of every sample to that ratio, and the target then prints the spread of the access time and the least window
ratio over the samples (``python3 -m measure.spread``). The figures must come from the extracted column, so the
target will not start until the configuration lists the column's layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Access time, mean (ns)
     - Standard deviation (ns)
     - Least (ns)
     - Most (ns)
     - Least window ratio
   * - ss_cold, -40 C
     - 20
     - to be measured
     - to be measured
     - to be measured
     - to be measured
     - to be measured
   * - fs_cold, -40 C
     - 20
     - to be measured
     - to be measured
     - to be measured
     - to be measured
     - to be measured

The target was tried on the schematic reference with two samples at ss_cold
(``make read-mismatch MISMATCH_BENCH=read_access_reference MISMATCH_SAMPLES=2 MISMATCH_CORNERS=ss_cold``). That
run checks the target and its seeds, and gives no figure for this table.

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

Since that run, read_access_schematic has left CI, and read_access runs at the same ten corners and
temperatures in its place. The time of read_access on the extracted column has not been measured.

The critical runs set the length of CI: ten of them at eight to eleven minutes each. The whole-macro benches
peak at about 3 GB each and the critical ones at 1.7 GB, so eight side by side stay well inside 24 GB.
