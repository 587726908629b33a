Timing and run time
===================

Access-time budget
------------------

The read path is the clock to the far-end read word line, the word line to the local bit line at half supply,
the NAND2 to the global bit line, and the latch to Q. The forced-off window runs beside it, from the replica
word line RQ to T at the far column, and must outlast the local bit line's discharge.

``read_access`` simulates the extracted column in place 15 of the critical array, with every other block on
its schematic, and prints every stage. We compare it with a schematic reference, which is curkey_column with
estimated wire loads of 4 fF on each local bit line, 6 fF on the global bit line and 10 fF on each write bit
line, placed in the same array under the name curkey_column_reference. Because of that name, signoff never
puts the extracted netlist in its place. ``make reference`` builds the reference column and array from the
plain column and its estimates and runs the same deck at the five locked corners, each at -40 C and 125 C.
It is a hand run and not part of CI. Both netlists carry the same array loads, which follow the drawn pitch
(see "Array wiring" below), so the difference between them is the column's own wiring.

The extracted figures are from ``read_access`` in the signoff run of the last whole ``.ci/run`` in a clean
clone, on the two-port column. The reference figures are from one run of ``make reference`` on the same
design (one folder per corner under build/reference/). Its tt runs were made while the replica rows still
carried the wire of 16 column pitches instead of 17 (42.2 against 44.9 fF on RQ), which moves only the
replica and T, not the read path; the other corners ran on the final netlists. Each tt figure is the worse of -40 C and 125 C, and
the worst is over every corner and both temperature ends. Port A reads through Q, port B through QB, in the
same cycles of one sequence.

Port A:

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget, worst corner (ns)
     - Typical target (ns)
     - Reference, tt (ns)
     - Extracted, tt (ns)
     - Reference, worst (ns)
     - Extracted, worst (ns)
     - Worst at
   * - decoder, clock to far-end read word line
     - 1.20
     - 0.60
     - 0.422
     - 0.424
     - 0.612
     - 0.617
     - ss_cold, -40 C
   * - local bit line
     - 0.65
     - 0.25
     - 0.094
     - 0.139
     - 0.141
     - 0.203
     - ss_cold, 125 C
   * - global bit line
     - 0.35
     - 0.15
     - 0.145
     - 0.203
     - 0.242
     - 0.337
     - ss_cold, -40 C
   * - latch into 20 fF
     - 0.60
     - 0.30
     - 0.182
     - 0.193
     - 0.280
     - 0.306
     - ss_cold, -40 C
   * - read path, clock to latched output
     - 2.80
     - 1.30
     - 0.829
     - 0.941
     - 1.274
     - 1.451
     - ss_cold, -40 C
   * - forced-off window over the local bit line stage (least)
     - at least 1.3
     -
     - 5.64
     - 3.86
     - 5.49
     - 3.63
     - ff_hot, 125 C

Port B:

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget, worst corner (ns)
     - Typical target (ns)
     - Reference, tt (ns)
     - Extracted, tt (ns)
     - Reference, worst (ns)
     - Extracted, worst (ns)
     - Worst at
   * - decoder, clock to far-end read word line
     - 1.20
     - 0.60
     - 0.415
     - 0.417
     - 0.599
     - 0.604
     - ss_cold, -40 C
   * - local bit line
     - 0.65
     - 0.25
     - 0.092
     - 0.129
     - 0.138
     - 0.187
     - ss_cold, 125 C
   * - global bit line
     - 0.35
     - 0.15
     - 0.144
     - 0.184
     - 0.241
     - 0.304
     - ss_cold, -40 C
   * - latch into 20 fF
     - 0.60
     - 0.30
     - 0.183
     - 0.192
     - 0.280
     - 0.298
     - ss_cold, -40 C
   * - read path, clock to latched output
     - 2.80
     - 1.30
     - 0.821
     - 0.896
     - 1.257
     - 1.375
     - ss_cold, -40 C
   * - forced-off window over the local bit line stage (least)
     - at least 1.3
     -
     - 5.74
     - 4.15
     - 5.56
     - 3.87
     - ff_hot, 125 C

At the worst corner the extracted column costs 0.177 ns over the reference on port A and 0.118 ns on port B,
well inside the 0.7 ns reserve for extraction. Stage by stage at ss_cold the extraction adds 0.005 ns in the
decoder, about 0.06 ns on the local bit line, 0.095 ns (port A) and 0.063 ns (port B) on the global bit line,
and 0.026 ns in the latch. The global bit line stage of port A is again the one with the least room, 0.337 ns
against its 0.35 ns budget: LBL1 passes through port B's keeper strip on its way to port A's NAND2 (11.4 fF
against 9.1 fF for LBL0), and GBL leaves the strip on metal3 past both strips. Port B's lines are the shorter
pair into their NAND2, so port B is 0.08 ns faster at the worst corner. The drawn lines carry more than the
estimates:

.. list-table::
   :header-rows: 1

   * - Net of one column
     - Estimate (fF)
     - Extracted (fF)
   * - each local bit line, port A (LBL0, LBL1)
     - 4
     - 9.3, 11.9
   * - each local bit line, port B (LBL_B0, LBL_B1)
     - 4
     - 10.3, 8.7
   * - global bit line, GBL and GBL_B
     - 6
     - 10.1 and 8.4
   * - write bit line, WBL and WBLB
     - 10
     - 13.2 and 16.9
   * - each read word line, RWL and RWLB, one column pitch
     -
     - 2.64 and 2.40
   * - each write word line, one column pitch
     -
     - 2.49
   * - PREB, T and TB, one column pitch
     -
     - 7.00, 6.14 and 7.50 (port B 6.90, 6.17 and 7.14)

The window stays long against the local bit line, at least 3.63 times it, which costs nothing in speed
because the read path does not wait for T. In the same CI run every read of both ports returned its data at
all ten points, T rose at least 0.178 ns (T_B 0.206 ns) after the global bit line had switched (ff_hot), and
at least 2.83 ns before the clock fell (ss_cold, -40 C).

Array wiring
------------

The array is not drawn, so its wires stay estimates, now taken from the drawn two-port column at its 9.1 um
pitch. Each extracted column already holds its own stretch of every word line, PREB, T and TB, so the full
array adds only a lead-in of one column pitch. The critical view has real cells in column 15 only, so it adds
the stretch of the other fifteen columns and the lead-in, sixteen pitches of the extracted figures above
(42.2 fF on a read word line, 38.4 fF on port B's, 39.8 fF on a write word line, and 112.0, 98.2 and
120.0 fF on PREB, T and TB, with 110.4, 98.7 and 114.2 fF on port B's). The replica rows of both decoders,
the periphery bench and the model bench carry seventeen pitches, the sixteen columns and the lead-in (44.9 fF
on RQ and RQB, 40.8 fF on RQ_B and RQB_B, 42.3 fF on WQ), and the periphery, bias_wake and model benches
119.0, 104.4 and 127.5 fF on PREB, T and TB (117.3, 104.9 and 121.4 fF on port B's). The stand-ins for the undrawn columns carry the
extracted bit-line loads.

The first read of port A in the access sequence, word 0 holding ones while port B reads word 1 beside it, at
tt and -40 C on the extracted column, from the same CI run, is shown below
(``make plots`` draws it from the files of a signoff run). The local bit line falls and the global bit line
switches well before T rises, so the selected stack never meets the keeper.

.. image:: read_access_tt.png

Delay codes
-----------

DLY selects the legs of the delay chain, and the window must outlast the local bit line at every code.
``make delay-sweep`` runs ``read_access`` on the extracted column at the four codes at tt and ss_cold at
-40 C and at fs_cold taken to 125 C. The figures below are from one run of that target, the window first and
its ratio to the local bit line stage after it. Every code keeps more than 4.3 times the stage, so none has
to be marked unusable. The span between codes is narrow, from 15 % to 24 % of the default window, and the
access time does not move with the code.

.. list-table::
   :header-rows: 1

   * - Code
     - tt, -40 C
     - ss_cold, -40 C
     - fs_cold, 125 C
   * - 00
     - 0.620 ns, 6.1
     - 1.548 ns, 9.4
     - 0.829 ns, 5.1
   * - 01 (default)
     - 0.586 ns, 5.8
     - 1.407 ns, 8.5
     - 0.766 ns, 4.7
   * - 10
     - 0.554 ns, 5.4
     - 1.277 ns, 7.7
     - 0.739 ns, 4.5
   * - 11
     - 0.538 ns, 5.3
     - 1.221 ns, 7.4
     - 0.708 ns, 4.4

Read mismatch
-------------

Mismatch moves the read stack, the keeper and the delay chain of a column apart, so the window must stay at
least 1.3 times the local bit line stage in every sample, not only at the nominal corners.
``make read-mismatch`` runs read_access on the extracted column with 20 mismatch samples at fixed seeds
(10001 to 10020) at ss_cold and at fs_cold, both at -40 C, with one run folder per corner under
build/mismatch/read_access/. Its configuration holds the window of every sample to that ratio, and
``python3 -m measure.spread`` then prints the spread of the access time and the least window ratio. The
figures below are from one run of that target with ``MISMATCH_JOBS=6`` on commit 8a1fc7b, whose
read_access deck, netlists and column are those of the design as it now stands. The column in them is the
extracted two-port column with the 2 um NAND2 pull-ups (the spread script labels them "schematic", as signoff
does for any run in which some block is a schematic). Both ports are read in the same runs, port A through
Q and port B through QB.

.. list-table::
   :header-rows: 1

   * - Corner, port
     - Samples
     - Access time, mean (ns)
     - Standard deviation (ns)
     - Least (ns)
     - Most (ns)
     - Least window ratio
   * - ss_cold, -40 C, port A
     - 20
     - 1.476
     - 0.017
     - 1.448
     - 1.511
     - 6.39
   * - ss_cold, -40 C, port B
     - 20
     - 1.419
     - 0.018
     - 1.392
     - 1.458
     - 7.13
   * - fs_cold, -40 C, port A
     - 20
     - 1.142
     - 0.012
     - 1.118
     - 1.168
     - 6.64
   * - fs_cold, -40 C, port B
     - 20
     - 1.100
     - 0.012
     - 1.079
     - 1.125
     - 7.40

The slowest sample is 1.51 ns on port A, about 2 ns inside the specification's 3.5 ns, and no sample of
either port brings the window near 1.3 times the local bit line stage. Against the single-port column (mean
1.381 ns and least window ratio 7.41 at ss_cold) the mean is 0.095 ns slower, which is the nominal change: the
two-port column's longer lines and the two gate delays now ahead of the decoders. The spread is a little
smaller (0.017 against 0.023 ns).

Run time
--------

Before the two-port benches were run in CI, the whole-macro and critical benches were run with their pin
drive cut to 4 and 12 cycles (``make timing`` does the four-cycle case), on the two-port netlist with the
extracted two-port column, one ngspice thread each, side by side with other simulations on this 8-core
machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Peak memory
   * - whole macro, 4 cycles, tt
     - 123 s
     - 4.0 GB
   * - whole macro, 12 cycles, tt
     - 287 s
     - 4.0 GB
   * - critical, 4 cycles, tt, both supplies side by side
     - 79 s
     - 2.4 GB each
   * - critical, 12 cycles, tt, both supplies side by side
     - 151 s
     - 2.4 GB each

A cycle of the two-port macro costs about 20.5 s at tt and its set-up about 40 s, so the 96-cycle macro run
was expected to take about 34 minutes, against 20.5 minutes for the single-port macro. A cycle of the
critical view costs about 9 s, so each critical run was expected to take about 15 minutes at tt, against 9
to 13 minutes before. The single-port probes, made before the PMOS were moved to the high-threshold device,
took 56 s and 116 s for the macro and 32 s and 79 s for the critical view.

CI time
-------

The whole run of ``.ci/run`` in a clean clone with an empty HOME, on the commit that adds the second read
port, took 91 minutes (5434 s): 13 s for the build and the tests, 76 s for ``signoff run`` on signoff/column.toml
and 5341 s for ``signoff run`` on signoff/curkey.toml, of which 4967 s went to the rows and the rest to the
three planted faults. That is three times the 30-minute aim. Two hand runs of the crossings, one
simulation each and small blocks only, ran beside it on the two cores that it left free.

signoff ran six simulations at a time, not eight, because the two-port benches take more memory than the
machine has for eight: the macro run takes 4.0 GB and each critical run 2.4 GB, and an earlier attempt with
eight at a time lost runs to the out-of-memory killer (the failure note "CI out of memory with the two-port
benches"). Each run's time below is its wall time in that CI run, so it includes the slowing of a shared
machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time of one run
     - CPU minutes in all
   * - macro (96 cycles, 16 extracted columns, both ports)
     - 1
     - 2444 s
     - 40.7
   * - critical (96 cycles, critical view with the extracted column, both ports)
     - 10
     - 1198 to 1877 s
     - 245.4
   * - read_access (extracted column, both ports)
     - 10
     - 349 to 401 s
     - 63.6
   * - read_power, leakage
     - 1, 1
     - 566 s, 645 s
     - 20.2
   * - bias_wake, ctrl_hold, periphery, out_latch
     - 5, 6, 5, 5
     - 19 to 303 s
     - 57.7
   * - droop, lbl
     - 1, 5
     - 9 to 15 s
     - 1.0
   * - cell_mismatch
     - 40
     - 32 to 41 s
     - 23.3
   * - model, flow, logic_bench
     - 2, 1, 1
     - 1 to 411 s
     - 14.2

The runs add up to about 466 CPU minutes, 78 minutes on six at a time, against 203 CPU minutes for the
single-port design. The probe above predicted the macro at about 34 minutes and each critical run at about
15 minutes at tt on a quiet machine; in CI the macro took 41 minutes and the critical runs 20 to 31 minutes,
because six ran side by side. The critical runs set the length of CI: their ten runs alone are more than
half of its CPU time. Shortening them (fewer cycles in the critical view, or a lighter stand-in for the
undrawn columns) is the next step to bring CI back toward its aim; nothing was changed for it here.
