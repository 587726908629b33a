Timing and run time
===================

Access-time budget
------------------

The read path is the clock to the far-end read word line, the word line to the local bit line at half supply,
the NAND2 to the global bit line, and the latch to Q. The forced-off window runs beside it, from the replica
word line RQ to T at the far column, and must outlast the local bit line's discharge.

``read_access`` simulates the extracted column in place 15 of the critical array, with every other block on
its schematic, and prints every stage. The extracted figures below are from ``read_access`` in the signoff run
of the CI run of ``.ci/run`` in a clean clone on commit d8e57ca, and the reference figures from one run of
``make reference`` on commit 5a94dd1, the same design (see below). Each tt figure is the worse of -40 C and
125 C, and the worst is over every corner and both temperature ends. Port A reads through Q, port B through
QB, in the same cycles of one sequence.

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
     - 0.537
     - 0.540
     - 0.775
     - 0.780
     - ss_cold, -40 C
   * - local bit line
     - 0.65
     - 0.25
     - 0.098
     - 0.145
     - 0.145
     - 0.210
     - ss_cold, 125 C
   * - global bit line
     - 0.35
     - 0.15
     - 0.096
     - 0.141
     - 0.159
     - 0.232
     - ss_cold, -40 C
   * - latch into 20 fF
     - 0.60
     - 0.30
     - 0.171
     - 0.183
     - 0.245
     - 0.270
     - ss_cold, -40 C
   * - read path, clock to latched output
     - 2.80
     - 1.30
     - 0.898
     - 0.998
     - 1.321
     - 1.474
     - ss_cold, -40 C
   * - forced-off window over the local bit line stage (least)
     - at least 1.3
     -
     - 5.51
     - 3.76
     - 5.38
     - 3.55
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
     - 0.530
     - 0.532
     - 0.762
     - 0.766
     - ss_cold, -40 C
   * - local bit line
     - 0.65
     - 0.25
     - 0.096
     - 0.134
     - 0.143
     - 0.194
     - ss_cold, 125 C
   * - global bit line
     - 0.35
     - 0.15
     - 0.095
     - 0.126
     - 0.158
     - 0.209
     - ss_cold, -40 C
   * - latch into 20 fF
     - 0.60
     - 0.30
     - 0.173
     - 0.182
     - 0.246
     - 0.265
     - ss_cold, -40 C
   * - read path, clock to latched output
     - 2.80
     - 1.30
     - 0.889
     - 0.961
     - 1.304
     - 1.413
     - ss_cold, -40 C
   * - forced-off window over the local bit line stage (least)
     - at least 1.3
     -
     - 5.63
     - 4.03
     - 5.39
     - 3.75
     - ff_hot, 125 C

The global bit line stage keeps more than a third of its budget at the worst corner, 0.232 ns on port A
against 0.35 ns, because the NAND2's pull-ups are 2 um (they were 1 um and the stage 0.337 ns, the failure
note "Global bit line stage at 96 % of its budget on the two-port column"). The drawn output latches will
add their input wiring to this stage. The decoder is now the stage that moved most: it takes the
clock-qualified read enable two inverters after the node that turns the precharge off, which costs 0.16 ns at
ss_cold and leaves the precharge at least 0.137 ns ahead of every read word line (the failure note
"Precharge released only tens of picoseconds before the word lines").

We compare the extracted column with a schematic reference, which is curkey_column with estimated wire
loads of 4 fF on each local bit line, 6 fF on the global bit line and 10 fF on each write bit line, placed
in the same array under the name curkey_column_reference. Because of that name, signoff never puts the
extracted netlist in its place. ``make reference`` builds the reference column and array from the plain
column and its estimates and runs the same deck at the five locked corners, each at -40 C and 125 C. It is a
hand run and not part of CI; its corners were run four at a time, each in its own folder under
build/reference/. At the worst corner the extracted column costs 0.153 ns over the reference on port A and
0.109 ns on port B, well inside the 0.7 ns reserve for extraction. Stage by stage at ss_cold the extraction
adds 0.005 ns in the decoder, 0.065 ns (0.051 ns) on the local bit line, 0.073 ns (0.051 ns) on the global
bit line and 0.025 ns (0.019 ns) in the latch. Before the 2 um pull-ups and the delayed decoder enable it
cost 0.177 ns and 0.118 ns. The drawn lines carry more than the estimates:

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

The window stays long against the local bit line, at least 3.55 times it, which costs nothing in speed
because the read path does not wait for T. In the same CI run every read of both ports returned its data at
all ten points, T rose at least 0.224 ns (T_B 0.248 ns) after the global bit line had switched (ff_hot), and
at least 2.66 ns before the clock fell (ss_cold, -40 C). Q and QB held their previous value for at least
0.282 ns after the clock edge (ff_hot, -40 C), against the 0.1 ns of the output-hold rows.

Array wiring
------------

The array is not drawn, so its wires stay estimates, now taken from the drawn two-port column at its 9.1 um
pitch. Each extracted column already holds its own stretch of every word line, PREB, T and TB, so the full
array adds only a lead-in of one column pitch. The critical view has real cells in column 15 only, so it adds
the stretch of the other fifteen columns and the lead-in, sixteen pitches of the extracted figures above (42.2
fF on a read word line, 38.4 fF on port B's, 39.8 fF on a write word line, and 112.0, 98.2 and 120.0 fF on
PREB, T and TB, with 110.4, 98.7 and 114.2 fF on port B's). The replica rows of both decoders, the periphery
bench and the model bench carry seventeen pitches, the sixteen columns and the lead-in (44.9 fF on RQ and RQB,
40.8 fF on RQ_B and RQB_B, 42.3 fF on WQ), and the periphery, bias_wake and model benches 119.0, 104.4 and
127.5 fF on PREB, T and TB (117.3, 104.9 and 121.4 fF on port B's). The stand-ins for the undrawn columns
carry the extracted bit-line loads.

The first read of port A in the access sequence, word 0 holding ones while port B reads word 1 beside it, at
tt and -40 C on the extracted column, from the same CI run, is shown below
(``make plots`` draws it from the files of a signoff run). The local bit line falls and the global bit line
switches well before T rises, so the selected stack never meets the keeper.

.. image:: read_access_tt.png

Delay codes
-----------

DLY selects the legs of the delay chain, and the window must outlast the local bit line at every code.
``make delay-sweep`` runs ``read_access`` on the extracted column at the four codes at tt and ss_cold at
-40 C and at fs_cold taken to 125 C. The figures below are from one run of that target on the single-port
column, which has not been repeated on the two-port design, the window first and its ratio to the local bit
line stage after it. Every code keeps more than 4.3 times the stage, so none has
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

A run costs about 0.67 MB of memory for each kit device that it simulates, because ngspice builds the
kit's model for every instance, and its time goes as the devices times the Newton iterations. The table
below is from the CI run of ``.ci/run`` in a clean clone on commit d8e57ca (``python3 -m measure.run_cost
build/signoff/curkey --not-simulated flow --not-simulated logic_bench``, which reads ngspice's ``rusage all``
at the end of each run's log), with seven simulations side by side. The last column is one run of the same
bench at tt, made after that CI run with ``signoff sim signoff/curkey.toml BENCH --corner tt`` on the same
design, with at most one other simulation beside it on the otherwise idle machine (critical at 1.62 V,
read_access at -40 C, periphery and ctrl_hold at 27 C, cell_mismatch without a mismatch sample). Both times
are ngspice's own elapsed time of the run, set-up included.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Kit devices
     - Time points of one run
     - Peak memory (MB)
     - Time of each run in CI (s)
     - One run at tt, alone (s)
   * - macro
     - 1
     - 5,731
     - 9,942
     - 3906
     - 1779
     - 1765
   * - critical
     - 10
     - 3,616
     - 10,613 to 12,294
     - 2393
     - 979 to 1446
     - 1025
   * - read_access
     - 10
     - 3,616
     - 4,913 to 4,972
     - 2390
     - 265 to 330
     - 298
   * - read_power
     - 1
     - 5,731
     - 3,448
     - 3902
     - 592
     - 515
   * - leakage
     - 1
     - 5,731
     - 3,753
     - 3902
     - 650
     - 573
   * - droop
     - 1
     - 196
     - 10,266
     - 163
     - 19
     - 16
   * - cell_mismatch
     - 40
     - 218
     - 3,302
     - 177
     - 21 to 30
     - 13
   * - bias_wake
     - 5
     - 2,856
     - 1,287
     - 2235
     - 105 to 153
     - 124
   * - ctrl_hold
     - 6
     - 1,402
     - 2,406
     - 917
     - 72 to 84
     - 60
   * - periphery
     - 15
     - 1,017
     - 2,232 to 2,236
     - 727
     - 33 to 47
     - 33
   * - out_latch
     - 5
     - 200
     - 1,933
     - 157
     - 2 to 4
     - 3
   * - lbl
     - 5
     - 95
     - 17,080
     - 94
     - 8 to 13
     - 11

The model bench runs its block decks, the model in d_cosim and, at tt only, the transistor read access of the
critical view (3,616 devices, 2,389 MB, 307 s); its command took 5.1 minutes at tt and 2.4 minutes at ff_hot
in CI, and 249 s at tt alone. Its block decks read both ports at once, port B on the other far word, so port
B's figures cost no deck of their own. In hand runs of ``signoff sim signoff/curkey.toml model`` beside other
work, the bench took 219 s at tt and 129 s at ff_hot on commit 180a712, where it read port A alone, and 236 s
and 121 s once it read both ports. The tt run is set by its transistor read access (217 s and 234 s), and the
block decks took 97 to 103 s at tt and 97 to 109 s at ff_hot either way. In the CI run on commit d8e57ca the
flow took 72 s and the logic bench a few seconds; the self-test's additions are under "CI time". The column's
own configuration ran its DRC, LVS, extraction and ten droop and coupling runs of the 196-device column in
216 s beside the macro's.

Where the time points came from in that run (the shorter runs since are given under "Shorter block and
macro runs"):

- critical and macro run 970 ns at a maximum step of 250 ps, which alone gives 3,880 points. The pin drive
  has eight distinct corner times a cycle in the critical bench and six in the macro bench, fixed by the
  clock edges, the 1.5 ns setup limit and the 0.3 ns hold-limit disturbance, and ngspice starts again with
  short steps after each of them. The rest are the circuit's own edges (word lines, local and global bit
  lines, latches), so a cycle takes 100 to 125 points.
- read_access runs 140 ns at a maximum step of 30 ps, which gives 4,667 points, so its points are set by the
  step. A longer step reads the access time late (see "Read access time read late with a long time step" in
  failures/).
- read_power (250 ns at 100 ps) and leakage (388 ns at 200 ps) take 2,500 and 1,940 points from the step
  and the rest from the writes and reads.
- The block benches and cell_mismatch are capped at 20 ps, so their points are their length over 20 ps
  (bias_wake 22 ns, periphery 43 ns, ctrl_hold 46 ns, out_latch 37 ns, cell_mismatch 62 ns). lbl steps at
  its 2 ps print step over 34 ns, and droop at its 5 ps print step, both on fewer than 200 devices.

The iterations, not the points, set the time of the long runs. The critical view takes about 60,000 Newton
iterations at tt, ff_hot and sf_hot, and about 85,000 to 92,000 at ss_cold and fs_cold, whose runs are the
longest (1,425 to 1,446 s in CI).

Runs side by side barely slow each other. The tt critical run at 1.62 V took 988 s in CI, with six other
simulations beside it, and 1,025 s after it, with one beside it, for the same 61,013 iterations. The
machine's own speed varies more than that: the same run, on the design before the last changes to the
decoder's enable and the NAND2, took 703 s of analysis for 62,296 iterations earlier in the same session,
beside other work. So the memory that each run holds, not the cores, sets how many run at once, and every
run that fits in memory adds its share.

Shorter block and macro runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench below was cut to the simulated time and step that its figures need, and run before and after the
change at one corner with ``signoff sim signoff/curkey.toml BENCH --corner CORNER -j 1``, beside at most one
other simulation of ours on the shared machine. read_access, read_power and leakage simulate the extracted
column; the other benches simulate schematic blocks. The time is ngspice's analysis time from ``rusage all``.
The table gives the figures that the rows read and those that moved most.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Time points
     - Iterations
     - Analysis (s)
     - Figures, before and after
   * - read_access
     - ss_cold, -40 C
     - 4,913 and 4,571
     - 17,690 and 16,604
     - 256.7 and 229.7
     - every figure of both ports the same to five digits (t_access_ns 1.4736, t_access_ns_b 1.4127)
   * - read_access
     - ss_cold, 125 C
     - 4,913 and 4,571
     - 17,073 and 15,993
     - 234.7 and 220.3
     - the same (t_access_ns 1.4203, t_access_ns_b 1.3682)
   * - read_power
     - tt
     - 3,448 and 2,448
     - 16,542 and 13,343
     - 481.6 and 380.4
     - p_read_mw 0.72897 and 0.72740, p_read_both_mw 1.3934 and 1.3929
   * - leakage
     - ff_hot
     - 3,753
     - 18,107
     - 559
     - unchanged (i_leak_ua 3.6747)
   * - cell_mismatch
     - ss_cold, sample 1
     - 3,302 and 1,651
     - 9,537 and 5,058
     - 13.6 and 3.5
     - errors 0 and 0, write_margin_ns 4.6930 and 4.6969, read0_margin_mv 926.9 and 928.4
   * - bias_wake
     - fs_cold
     - 1,287 and 1,010
     - 4,393 and 3,562
     - 63.1 and 49.7
     - t_wake_ns 2.8233 and 2.8210, window_ns 1.2615 and 1.2628
   * - bias_wake
     - ff_hot
     - 1,287 and 1,010
     - 4,575 and 3,676
     - 63.4 and 56.7
     - t_wake_ns 0.9178 and 0.9087, bias_after_write_ua 0.0017032 both
   * - periphery
     - tt
     - 2,232 and 1,515
     - 7,136 and 5,045
     - 29.6 and 21.6
     - timing figures within 2.7 ps (preb_lead_ns 0.19696 and 0.19829)
   * - periphery
     - ff_hot, -40 C
     - 2,236 and 1,529
     - 7,235 and 5,236
     - 16.3 and 13.4
     - preb_lead_ns 0.14051 and 0.14044, preb_lead_b_ns 0.13725 and 0.13713, others within 1.5 ps
   * - ctrl_hold
     - sf_hot, -40 C
     - 2,406 and 1,599
     - 7,840 and 5,405
     - 51.7 and 39.1
     - hold_errors 0 and 0, setup_ns 0.68598 and 0.68578

The changes were these:

- read_access ends at 130 ns, the edge of its trailing idle cycle, because no figure reads past the sample
  of its last read at 129.8 ns. The idle cycle stays in the sequence so that the pins before the stop are
  unchanged, and the same rule ends read_power at 240 ns. The model bench drives its model and its
  transistor read access with the same pins, so both of its runs end there too.
- read_power steps at most 250 ps, as the macro does. Its power comes almost all from the edges, where the
  steps are short anyway.
- cell_mismatch found its trip point with a 2 mV sweep of the whole column, which took two thirds of each
  run. A 20 mV sweep now finds the crossing and a 2 mV sweep on the same grid covers 40 mV either side of
  it, so the trip point is unchanged. The transient ends at 58 ns and steps at most 40 ps.
- bias_wake ends at 20.5 ns, about 1 ns after the last copy's second window at ss_cold, with the after-write
  current averaged over 19.5 to 20.5 ns, and steps at most 25 ps. At 30 ps its wake time at ff_hot moved by
  33 ps: there the first windows approach the settled one slowly, so a picosecond in a window moves the
  interpolated wake by tens.
- periphery steps at most 30 ps, and ctrl_hold steps at most 30 ps and ends at 45 ns, after the hold window
  of its last edge. At 40 ps the precharge lead moved by 9 ps and the input setup by 13 ps.
- leakage keeps its 200 ps step, because a longer one moved the all-ones leakage by several percent (see
  "Leakage of the all-ones state moved with the time step" in failures/).

In CI run-minutes, scaled from the last CI run by the iterations of each bench, read_access goes from about
48 to 45, read_power from 9 to 7.3, cell_mismatch from 14 to about 4 (by its elapsed time, since its sweep
counts no transient iterations), bias_wake from 9 to 7.2, periphery from 7 to 5 and ctrl_hold from 6 to 4.1,
while leakage stays at 10. That is about 20 run-minutes of the 112 that these benches and the model took.

Device bypass (``.options bypass=1``), with which ngspice skips a device whose terminals have not moved,
takes a fifth off the benches with many devices and fine steps. It was run on the shortened decks above, one
run at one corner against the same deck without it:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Iterations
     - Analysis (s)
     - Figures, without and with bypass
   * - read_access
     - ss_cold, -40 C
     - 16,604 and 16,704
     - 229.7 and 184.2
     - every figure of both ports within 0.4 ps (t_access_ns 1.4736 and 1.4732)
   * - read_access
     - ff_hot, -40 C
     - 17,854 and 17,960
     - 253.6 and 204.1
     - every figure within 0.2 ps (t_q_hold_ns 0.28227 and 0.28228)
   * - read_power
     - tt
     - 13,343 and 13,329
     - 380.4 and 305.6
     - p_read_mw 0.72740 and 0.72691, p_read_both_mw 1.3929 and 1.3924
   * - leakage
     - ff_hot
     - 18,107 and 17,919
     - 559.2 and 442.6
     - i_leak_ua 3.6747 and 3.6263 (the all-zeros state, 1.3 %)
   * - bias_wake
     - fs_cold
     - 3,174 and 3,251
     - 53.9 and 44.7
     - t_wake_ns 2.8301 and 2.8400, bias_after_write_ua 0.000024 and -0.000198

So read_access, read_power and the macro (see "Solver settings of the critical view") keep it. The leakage,
bias_wake and the short block benches, where it saved nothing or moved a small current, do not (the failure
note "Device bypass on the benches of small currents").

The model bench now starts no more ngspice runs at once than the cores that it is given, and never more than
three. signoff gives a command bench one core and sets OMP_NUM_THREADS to 1, so under signoff its runs go one
after another. At ff_hot the bench took 2.0 minutes, the decoder deck (92 s) followed by the logic, column and
model decks (8, 8 and 12 s), and printed the same figures as the bench before the change (model_leak_ua
4.4832). At tt it took 351 s, the transistor read access (228 s) followed by the block decks and the model
(123 s), against 249 s alone with three runs at once, and printed model_agreement 1.2974 % and
model_agreement_b 0.6029 %, as in the last CI run. Its run-minutes stay near 9, on one core in place of up
to three.

Solver settings of the critical view
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We probed ngspice's options on the critical view to bring its ten runs near 90 run-minutes. Each setting
was added alone to the ``.options klu`` line of the deck that ``signoff sim signoff/curkey.toml critical``
writes on commit d9455f3 (the blocks from their schematics, the column extracted), and the deck was run
with ngspice-45 on one thread. The reference is a run of that deck at the defaults. The full runs cover
all 96 cycles. The 200 ns slices cut the same deck at 200 ns, which holds the sixteen writes of the first
pattern and three reads, and are compared with the same slice at the defaults. Every run had four to seven
other simulations beside it on the 8-core machine, so the analysis times vary by about 10 % with the load
and the iterations are the firmer measure.

The edge shift is the largest move of any half-supply crossing of the 82 nets that the deck writes
(outputs of both ports and every word line), and of the 10 % crossings of the critical column's write bit
lines, where the write release margin is taken (``python3 -m measure.edges``). A setting is kept only if
errors and checked bits are unchanged and no edge moves by more than 10 ps.

.. list-table::
   :header-rows: 1

   * - Setting
     - Run
     - Newton iterations
     - Accepted points
     - Rejected points
     - Analysis (s)
     - Figures
     - Edge shift (ps)
   * - defaults
     - full, ss_cold 1.62 V
     - 89,112
     - 11,513
     - 2,198
     - 1,161
     - 0, 93, 0, 93, 4.43 mV, 0.6087 ns
     - reference
   * - ``bypass=1``
     - full, ss_cold 1.62 V
     - 90,184
     - 11,522
     - 2,245
     - 835
     - 0, 93, 0, 93, 4.43 mV, 0.6117 ns
     - 41
   * - ``abstol=1e-10``
     - full, ss_cold 1.62 V
     - 88,810
     - 11,483
     - 2,231
     - 1,186
     - 0, 93, 0, 93, 4.43 mV, 0.6089 ns
     - 34
   * - ``bypass=1 vntol=1e-4``
     - full, ss_cold 1.62 V
     - 87,309
     - 11,513
     - 2,246
     - 759
     - 0, 93, 0, 93, 4.55 mV, 0.6091 ns
     - 41
   * - defaults
     - full, ff_hot 1.98 V
     - 63,606
     - 11,405
     - 2,025
     - 840
     - 0, 93, 0, 93, 10.86 mV, 0.3678 ns
     - reference
   * - ``bypass=1 vntol=1e-4``
     - full, ff_hot 1.98 V
     - 61,817
     - 11,437
     - 2,037
     - 633
     - 0, 93, 0, 93, 10.74 mV, 0.3677 ns
     - 17
   * - ``bypass=1``
     - full, ff_hot 1.98 V
     - 63,908
     - 11,427
     - 2,039
     - 628
     - 0, 93, 0, 93, 10.85 mV, 0.3677 ns
     - 3
   * - ``reltol=1e-4``, 50 ps step
     - full, ss_cold 1.62 V
     - 169,899
     - 34,046
     - 8,626
     - 2,159
     - 0, 93, 0, 93, 3.94 mV, 0.6490 ns
     - 67
   * - ``reltol=1e-4``, 50 ps step
     - full, ff_hot 1.98 V
     - 159,158
     - 34,885
     - 7,336
     - 2,051
     - 0, 93, 0, 93, 10.53 mV, 0.3546 ns
     - 26
   * - defaults
     - macro, tt 1.8 V
     - 53,956
     - 9,942
     - 1,468
     - 1,430
     - 0, 768, 0, 768
     - reference
   * - ``bypass=1``
     - macro, tt 1.8 V
     - 54,145
     - 9,942
     - 1,519
     - 1,211
     - 0, 768, 0, 768
     - 1.4
   * - ``bypass=1 vntol=1e-4``
     - macro, tt 1.8 V
     - 52,279
     - 9,946
     - 1,498
     - 1,115
     - 0, 768, 0, 768
     - 3.7
   * - defaults
     - slice, ss_cold 1.62 V
     - 18,005
     - 2,334
     - 401
     - 259
     -
     - reference
   * - ``itl4=30``
     - slice, ss_cold 1.62 V
     - 18,005
     - 2,334
     - 401
     - 241
     -
     - 0
   * - ``bypass=1``
     - slice, ss_cold 1.62 V
     - 18,011
     - 2,327
     - 410
     - 161
     -
     - 41
   * - ``vntol=1e-4``
     - slice, ss_cold 1.62 V
     - 16,959
     - 2,306
     - 411
     - 216
     -
     - 42
   * - ``abstol=1e-10``
     - slice, ss_cold 1.62 V
     - 17,318
     - 2,303
     - 401
     - 229
     -
     - 34
   * - ``reltol=2e-3``
     - slice, ss_cold 1.62 V
     - 14,785
     - 1,808
     - 170
     - 192
     -
     - 240
   * - ``trtol=14``
     - slice, ss_cold 1.62 V
     - 14,977
     - 1,807
     - 168
     - 196
     -
     - 240
   * - ``chgtol=1e-12``
     - slice, ss_cold 1.62 V
     - 12,617
     - 1,526
     - 35
     - 166
     -
     - 333
   * - ``xmu=0.45``
     - slice, ss_cold 1.62 V
     - 15,492
     - 2,198
     - 420
     - 213
     -
     - 77
   * - pins as tanh edges, no breakpoints
     - slice, ss_cold 1.62 V
     - 14,247
     - 1,357
     - 395
     - 280
     -
     - 199
   * - pin edges of 200 ps
     - slice, ss_cold 1.62 V
     - 17,248
     - 2,179
     - 474
     - 225
     -
     - 90
   * - ``reltol=1e-4``, 50 ps step
     - slice, ss_cold 1.62 V
     - 33,081
     - 6,762
     - 1,640
     - 455
     -
     - 66

The figures are errors, bits_checked, errors_b, bits_checked_b, unselected_wl_max_mv and
write_release_margin_ns (the macro prints the first four). The macro bench writes only its outputs, so its
edge shift covers Q and QB alone. Gear integration was not run again. In a 150 ns slice it took 26 % more
points and 34 % more time than trapezoidal integration (see "ngspice" in the tool notes).

What the probe showed:

- ``itl4=30`` changed nothing, to the last digit. So no time point is rejected because Newton failed to
  converge within ten iterations, and every rejected point (about one in six) failed the truncation error
  test.
- The device load is 82 to 84 % of the analysis time. ``bypass=1``, which lets ngspice skip a device
  whose terminal voltages have not moved, cut the load time of an iteration by 35 % at ss_cold and 30 %
  at ff_hot, for the same iterations. At ff_hot it moved no edge by more than 3 ps.
- The settings that loosen the truncation error test (``reltol``, ``trtol``, ``chgtol``, ``xmu``) take
  14 to 30 % fewer iterations, and move edges by 77 to 333 ps. ``vntol`` and ``abstol`` save 0.3 to 6 %.
- Every setting that changes the sequence of steps moved one or more falling word lines, and the write
  bit line edge that follows them, by 27 to 41 ps. These edges follow the clock's fall by about 1.1 ns,
  when the step has grown back to its limit. In the default run WWL12 fell 6.078 ns after the clock edge of
  its write at 130 ns, against 6.092 to 6.108 ns in every other write, while the bypass, abstol and vntol
  runs put it with the others. Against the slice at ``reltol=1e-4`` and a 50 ps step, the default run's
  falling word lines are 35 to 63 ps late and its rising word lines and outputs within 20 ps. The default run is thus itself about 60 ps from a converged solution on those edges, and
  any change of the steps moves them by up to about 40 ps. The 10 ps rule judged against the default run
  therefore rejects every setting that changes the steps, including bypass, whose worst edge is no farther
  from the converged slice than the default run's worst (63 ps).
- The pin drive has eight corner times a cycle, shared by every pin (the setup limit, the clock's rise,
  the hold-limit disturbance and the clock's fall, each a 100 ps ramp). Without breakpoints ngspice
  stepped across the pin edges (see "Pin edges stepped over without breakpoints" in failures/), and a
  slower edge moved the bit lines. So the breakpoints are needed where they are.

Where the accepted points fall in a cycle of the default slice (19 cycles after reset, mostly writes), with
the nets that set the steps there, judged by the largest third derivative at each step:

.. list-table::
   :header-rows: 1

   * - Time after CLK rises (ns)
     - Points a cycle
     - What sets the step
   * - 0 to 0.75
     - 31
     - CLK, OPEN, the pins disturbed at the hold limit, and the input delay cells and latches that follow
   * - 0.75 to 4.75
     - 19
     - the 250 ps step limit, with the local bit lines and output latches of a read
   * - 4.75 to 5.5
     - 13
     - CLK falling and the precharge generator
   * - 5.5 to 7
     - 18
     - the falling word line, WDRV and the write drivers
   * - 7 to 8.25
     - 13
     - the data latches, the write drivers' inputs and the predecoders
   * - 8.25 to 8.75
     - 11
     - the pins at the setup limit and the input delay cells
   * - 8.75 to 10
     - 14
     - the address latches, the predecoders, the bias blocks' write enable and the next clock corner

The step limit alone would give 40 points a cycle. The edges of the pins and of the circuit give the other
80.

Nothing in the view lies off the figures' paths. The word-0 reads check all sixteen bits of both ports, so
every data input latch, write driver, word-0 cell and output latch carries a checked bit. Every word line
is judged by unselected_wl_max_mv, so both decoders stay whole. The control block (970 of the 3,392
devices), the precharge generator, the bias blocks and the delay chains carry every read and write. The
segment-1 stand-in lines are already merged, and the gates of the fifteen lumped cells on a word line
are already one device.

The full runs at ``reltol=1e-4`` and a 50 ps step show how far the default runs are from converged ones
over all 96 cycles. At ss_cold the converged write release margin is 0.6490 ns against 0.6087 ns, and the
highest unselected word line 3.94 mV against 4.43 mV. At ff_hot they are 0.3546 ns against 0.3678 ns and
10.53 mV against 10.86 mV. The largest shift of each kind of edge against the converged run of its corner:

.. list-table::
   :header-rows: 1

   * - Run
     - Outputs (ps)
     - Word lines (ps)
     - Write bit lines (ps)
   * - defaults, ss_cold
     - 31
     - 67
     - 38
   * - ``bypass=1``, ss_cold
     - 31
     - 67
     - 37
   * - ``abstol=1e-10``, ss_cold
     - 31
     - 67
     - 38
   * - ``bypass=1 vntol=1e-4``, ss_cold
     - 30
     - 66
     - 69
   * - defaults, ff_hot
     - 23
     - 26
     - 21
   * - ``bypass=1``, ff_hot
     - 23
     - 26
     - 21
   * - ``bypass=1 vntol=1e-4``, ff_hot
     - 30
     - 26
     - 21

So ``bypass=1`` leaves every kind of edge as far from the converged run as the defaults do, to 1 ps, at
both corners, while ``vntol=1e-4`` moves a write bit line edge 31 ps farther at ss_cold and an output edge
7 ps farther at ff_hot.

No setting is kept, and benches/critical.sp keeps its defaults, because none keeps every edge within 10 ps
of the default run. The view therefore cannot come near 90 run-minutes through ngspice's settings. In CI it
stays at about 24 minutes a run at ss_cold and fs_cold (both supplies) and about 16 minutes at tt, ff_hot and
sf_hot, 191 run-minutes for the ten. ``bypass=1`` kept every edge within 3 ps at ff_hot but not at ss_cold. If
the edges were judged against a converged run instead, it would be the one setting to keep, and it would
bring the cold runs to about 17 minutes and the others to about 12 minutes (the ratios of the ss_cold and
ff_hot runs above), about 140 run-minutes for the ten, still well above 90.

The macro bench does keep ``bypass=1``, with ``vntol=1e-4``. Its rows read only the outputs at the sampling
instants, and at tt it printed the same errors and checked bits with every output edge within 3.7 ps, in 22 %
less analysis time (bypass alone: 1.4 ps and 15 %), which brings its CI run from about 31 to about 24 minutes.

The default run's own error on the critical view's edges (up to 67 ps on the falling word lines, and 40 ps
on the write release margin at ss_cold) is larger than the 10 ps to which a change of the bench may move an edge.

A deck that resolves those edges was tried too. A dummy source with a corner every 50 ps from 5.3 to 6.9 ns
after each clock edge, where the word lines fall and the write bit lines are released at both corners, makes
ngspice step at most 50 ps there. In the 200 ns slice at ss_cold, 1.62 V, the default run then came within
21 ps of the converged slice, and with a second window over the outputs' edges (0.7 to 2.2 ns) within 12 ps,
with bypass moving no edge by more than 8.2 ps. The whole runs with the word-line window alone settled it:

.. list-table::
   :header-rows: 1

   * - Run
     - Newton iterations
     - Analysis (s)
     - Largest edge move, bypass against the same deck without it (ps)
     - Largest edge move against the converged run (ps)
   * - ss_cold 1.62 V, deck as it stands
     - 89,112
     - 1,161
     -
     - 66.8 (a read word line)
   * - ss_cold 1.62 V, word-line window
     - 121,444
     - 1,518
     - 17.7 (QB15), 11.0 on a write bit line
     - 31.6 (Q15)
   * - ss_cold 1.62 V, word-line window and bypass
     - 122,021
     - 1,152
     -
     -
   * - ff_hot 1.98 V, deck as it stands
     - 63,606
     - 840
     -
     - 26.3 (a read word line)
   * - ff_hot 1.98 V, word-line window
     - 92,167
     - 1,200
     - 4.7
     - 23.3 (QB15)
   * - ff_hot 1.98 V, word-line window and bypass
     - 95,209
     - 971
     -
     -

The window costs 36 to 45 % more iterations over the whole run, more than bypass saves, and with it bypass
still moved a write bit line by 11 ps at ss_cold, so neither is kept. These runs used ngspice on one thread
beside the two-core CI run, on copies of the deck of commit d9455f3.

CI time
-------

On two cores
~~~~~~~~~~~~

CI lands only if ``.ci/run`` ends within 120 minutes on the submitting machine, and that machine may have
two cores and 24 GiB. The work is therefore budgeted in run-minutes, about 210, so that ``taskset -c 0,1 bash
.ci/run`` in a clean clone ends within 110 minutes with the drawn leaves' configuration inside it. Under
taskset ``nproc`` reports 2, so ``.ci/run`` gives signoff two simulations at a time and runs
signoff/column.toml after signoff/curkey.toml with the same two.

The whole run of ``.ci/run`` under ``taskset -c 0,1`` in a clean clone with an empty HOME, on commit 6d1e030,
took 123 minutes (7,397 s): 27 s for the packages, the build and the tests, 7,254 s for ``signoff run`` on
signoff/curkey.toml, of which 7,141 s went to the rows and 112 s to the four planted faults, and 116 s for
signoff/column.toml. Both configurations ended SIGNOFF PASS, with 79 of 79 rows, 2 of 2 goals and 4 of 4
faults in signoff/curkey.toml and 3 of 3 rows and 1 of 1 fault in signoff/column.toml, and signoff/pending was
empty. At most two ngspice processes of the run were alive at once (sampled every 20 s), and the least memory
available was 10.0 GB. The stock flow runs OpenROAD with two threads in its slot, so for about three
minutes three threads shared the two cores. The other six cores ran the slices and whole critical runs described under "Solver
settings of the critical view", pinned away from cores 0 and 1. This was the first recorded attempt at the
110 minutes, and it missed them by 13 minutes.

The rows took 237.5 run-minutes: 233.8 minutes of ngspice (``rusage all`` of every run) and 3.7 minutes of
the logic bench and both flows. On two slots that is 118.8 minutes with perfect packing, and the rows ended at
119.0, so the order lost nothing. The faults and the column's configuration added 3.8 minutes of wall time.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - Kit devices
     - Time points of one run, before and after
     - Peak memory (MB), before and after
     - Run-minutes, before (8 cores)
     - Run-minutes, after (2 cores)
     - Budget (run-minutes)
   * - critical
     - 10
     - 3,392
     - 10,613 to 12,294, and 10,608 to 12,294
     - 2,254 and 2,254
     - 191
     - 149.0
     - 90
   * - read_access
     - 10
     - 3,392
     - 4,913 to 4,972, and 4,571 to 4,630
     - 2,254 and 2,251
     - 48
     - 29.9
     - 30
   * - macro
     - 1
     - 5,731
     - 9,942 and 9,946
     - 3,906 and 3,906
     - 31
     - 19.1
     - 19
   * - leakage
     - 1
     - 5,731
     - 3,753 and 3,753
     - 3,902 and 3,902
     - 10
     - 8.8
     - 9
   * - read_power
     - 1
     - 5,731
     - 3,448 and 2,450
     - 3,902 and 3,902
     - 9
     - 5.2
     - 5
   * - model (command bench, tt and ff_hot)
     - 2
     - up to 3,392 a deck
     - see "Run time"
     - 2,389 and 2,251
     - 9
     - 6.2
     - 6
   * - bias_wake
     - 5
     - 2,856
     - 1,287 and 1,010
     - 2,235 and 2,235
     - 9
     - 5.1
     - 5
   * - periphery
     - 15
     - 1,017
     - 2,232 to 2,236, and 1,515 to 1,529
     - 727 and 727
     - 7
     - 4.2
     - 4
   * - ctrl_hold
     - 6
     - 1,402
     - 2,406 and 1,599 to 1,602
     - 917 and 916
     - 6
     - 2.9
     - 3
   * - cell_mismatch
     - 40
     - 218
     - 3,302 and 1,651 to 1,654
     - 177 and 177
     - 14
     - 2.7
     - 3
   * - droop, lbl, out_latch
     - 11
     - 95 to 200
     - unchanged
     - under 170
     - 1
     - 0.9
     - 1
   * - logic_bench, flow, flow_bist
     - 3
     - not simulated in ngspice
     -
     -
     - 4.2
     - 3.7
     - 4
   * - planted faults, wall time
     - 4
     -
     -
     -
     - 2.8
     - 1.9
     - 2
   * - signoff/column.toml, wall time
     - 10 runs
     - 196
     -
     -
     - 3.4 (beside)
     - 1.9
     - 2
   * - packages, build and tests, wall time
     -
     -
     -
     -
     - 0.2
     - 0.5
     - 1
   * - drawn leaves' configuration, estimate
     - about 25
     -
     -
     -
     -
     -
     - 25
   * - total
     -
     -
     -
     -
     - about 350
     - 245
     - 210

"Before" is the CI run on commit df70ef1, eight simulations at a time on eight cores, for the run-minutes.
Its time points and memory are those of the table under "Run time" (the CI run on commit d8e57ca), whose decks
are those of df70ef1 but for the critical view and read_access, which lost 224 devices on commit 180a712 and
have the figures of "Second attempt" below. "After" is the two-core run on commit 6d1e030
(``python3 -m measure.run_cost``). The logic bench, the flows and the model bench are timed by their command
logs. The wall times of the faults and of the column's configuration are on two slots.

Part of the drop in minutes is the machine and not the benches. The critical view kept its iterations to the
run (59,600 to 91,730, against about 60,000 to 92,000 before) and still took 22 % fewer minutes, because two
simulations on an otherwise quiet machine run faster than eight side by side with hand runs. The benches that
changed are judged by their iterations and time points under "Shorter block and macro runs". The estimate for
the drawn leaves' configuration is five leaves, each with its DRC, LVS and extraction (seconds each, as for
the column) and one row from its shortest bench at the five corners (about 12 run-minutes, from the out_latch,
periphery and bias_wake runs above), and the extracted leaves in every bench that reaches them, which add
wire capacitance and no devices (about 5 % more on the long benches, about 10 run-minutes).

What remains is the critical view. It is 149 of the 245 run-minutes, and the rest of the work is 96. With
today's work two cores need it at about 124 run-minutes to end within 110 minutes, and at about 99 once the
drawn leaves' configuration is added. "Solver settings of the critical view" shows that no setting takes it
there with every edge within 10 ps of the default run, and that nothing in the view lies off a figure's path.
The one lever measured that keeps its errors, checked bits and row figures is device bypass (28 % less time
at ss_cold, 25 % at ff_hot), which moved single write-release edges by up to 41 ps against the default run
but left every edge as far from the converged run as the default run is. Judged against the converged run it
would bring this run to about 110 run-minutes and CI to about 104 minutes on two cores, before the drawn
leaves. The next attempts start there: a reference for the critical view's edges that is itself within 10 ps
of convergence, or a lighter view that keeps every checked bit.

Eight cores
~~~~~~~~~~~

The whole run of ``.ci/run`` in a clean clone with an empty HOME, on commit df70ef1, took 48 minutes
(2861 s), within the 50 minutes aimed at: 13 s for the build and the tests, 204 s for ``signoff run`` on
signoff/column.toml beside signoff/curkey.toml, and 2842 s for ``signoff run`` on signoff/curkey.toml, of
which 2671 s went to the rows and 170 s to the four planted faults. Both configurations ended SIGNOFF PASS,
with 79 of 79 rows, 2 of 2 goals and 4 of 4 faults in signoff/curkey.toml. Every row of the run on commit
180a712 below is still met, and its worst figure as printed is the same, but for model_agreement (0.8073 to
1.297 %) and model_leakage (4.316 to 4.483 uA). The model's port A access went from 0.945 to 0.941 ns
against the same 0.953 ns of the transistors. The model bench's block decks now read both ports at once, and
which stage delay moved was not traced. The leakage gained port B's bias and the stopped state after a
write.

The march self-test and the model's port B added work to three commands and a planted fault, timed in hand
runs before they were added (the fault excepted) and again in this run:

.. list-table::
   :header-rows: 1

   * - Command
     - Hand run
     - In this CI run
   * - logic_bench, now with the self-test's 3,441 marches
     - 46.7 s
     - 81 s
   * - flow_bist, curkey_bist through the stock flow
     - 105 s
     - 97 s
   * - model at tt, both ports read in its block decks
     - 236 s (219 s with port A alone)
     - 268 s
   * - planted fault bist_descending_up
     - not timed alone
     - 75 s, beside bias_enable_latched (169 s), which sets the faults' time

The runs added up to 336 minutes of simulation (critical 191, read_access 48, macro 31, cell_mismatch 14,
leakage 10, model 9, read_power 9, bias_wake 9, periphery 7, ctrl_hold 6, the rest 1). The logic bench, both
flows and the model bench start after 36 minutes in the locked order of the rows and ran beside read_power
and leakage, which ended at 43.5 and 44.4 minutes, so the rows ended at 44.5 minutes against 43.6 before.
The least memory available during the run, sampled every 10 s, was 2.38 GB, and at most ten ngspice
processes ran at once. The march on the transistors (``make march``, 9,968 s of one ngspice thread and
3,988 MB) stays out of CI.

Order of the runs on few cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff starts the runs of the rows in the order of the rows, the locked rows first. A run stands where the
first row that needs it stands, and a row's runs go through its corners in order, then each point of its
``at``, then its samples. Neither the order of the ``[[bench]]`` entries nor their ``minutes``, which is a
time-out, moves a run. With ``-j N`` signoff keeps N runs going, and a command bench counts as one run
whatever it starts itself. The planted faults start only once every run of the rows has ended. They start in
the order of their entries, one slot each, and each fault runs its row's runs one after another. signoff's
help does not say this, so we watched it in a scratch configuration of command benches that only sleep and
print a figure, at ``-j 1`` and ``-j 2``, with the rows, benches, minutes and faults in differing orders. The
first two entries of a list sometimes started the other way round.

Only the project's own rows in signoff/curkey.toml can move, and they come after every locked row. The runs
that only they need (the model bench at ff_hot, flow_bist, ctrl_hold, periphery, lbl and out_latch) therefore
stand first among them, longest first, and the faults are listed longest first. The locked order already
starts the macro first. It starts read_power and leakage after the forty cell_mismatch runs, which on two
cores is still about 20 minutes of runs before the end.

``python3 -m measure.schedule --config signoff/curkey.toml --minutes doc/ci_minutes.csv --slots N`` lists the
runs in that order and gives each the slot that is free first, the faults after the rows. The minutes of one
run of each bench come from the tables and text of this section and of "Run time": the midpoint of a range,
the critical view's cold corners at 1,425 to 1,446 s and its warm corners at the rest of its 194.9 minutes, and
the model bench, logic bench, flow_bist and two faults as timed in the CI run on commit df70ef1. Every run is
taken at its time in an eight-core CI run, where runs barely slowed each other. The estimate is a planning aid
and stays out of ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Simulations at a time
     - Rows (min)
     - Faults (min)
     - Whole signoff/curkey.toml (min)
     - Measured (min)
   * - 8
     - 45.9
     - 2.8
     - 48.7
     - 47.4 on commit df70ef1 (rows 44.5, faults 2.8)
   * - 2, rows and faults in the order before
     - 176.8
     - 3.0
     - 179.8
     - not run
   * - 2
     - 176.4
     - 2.8
     - 179.3
     - not run

On two cores the rows end at their packing bound (352.9 run-minutes over two slots), with the macro from 0 to
29.6 minutes and read_power and leakage from 145.6 and 145.9 to 155.4 and 156.7 minutes. Only less work can
bring two cores within 110 minutes, about 210 run-minutes in all.

``.ci/run`` gives every configuration the same count in turn, signoff/curkey.toml first, so no more
simulations run than there are cores or than memory holds. signoff/column.toml took 204 s alone with one
simulation at a time on commit d9455f3 (DRC 7 s, LVS 2 s, extraction 2 s, its ten runs 202 s and its fault
2 s). Its droop runs took 9.5 to 10.1 s and its coupling runs 24.9 to 33.8 s of ngspice time, so on two slots
it needs about two minutes after signoff/curkey.toml.

Each fault reruns its row at every corner of that row, in a patched copy of the project:

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - Rerun
     - Time
   * - bias_enable_latched
     - model_leakage
     - model bench at ff_hot
     - 169 s in CI on commit df70ef1
   * - ctrl_read_enable_reset
     - logic_bench
     - logic bench
     - about 81 s in CI (the bench's own time there); 49.3 s by hand, 802 failures
   * - bist_descending_up
     - bist_idempotent_words
     - logic bench
     - 75 s in CI on commit df70ef1; 51.8 s by hand, 192 of 384 detected
   * - lbl_tg_swapped
     - keeper_forced_off
     - lbl at tt
     - about 11 s
   * - column_lbl_short (signoff/column.toml)
     - LVS of the column
     - Magic and netgen
     - 2 s on commit d9455f3

On two slots the faults take as long as the longest of them or the rest together, whichever is more. Two
shorter aims were measured by hand on commit 19216f2. bias_after_write catches bias_enable_latched as well:
bias_wake at ff_hot on the schematic bias and chain read 91.2 uA against the row's 0.1 uA (0.0017 uA without
the fault) in 89.6 s, against 88.2 s without it. In the logic bench the march with its 3,441 injected faults
takes 47 of the 49 s, and the model bench and the reset tests take 1.5 s, so the logic faults shorten only once
the marches have a bench of their own.

Second attempt
~~~~~~~~~~~~~~

The whole run of ``.ci/run`` in a clean clone with an empty HOME, on commit 180a712, took 46 minutes
(2756 s), within the 50 minutes aimed at: 14 s for the build and the tests, 173 s for ``signoff run`` on
signoff/column.toml beside signoff/curkey.toml, and 2737 s for ``signoff run`` on signoff/curkey.toml, of
which 2622 s went to the rows and 114 s to the three planted faults. Both configurations ended SIGNOFF
PASS, with 62 of 62 rows, 2 of 2 goals and 3 of 3 faults in signoff/curkey.toml, and every row's worst
figure as printed is the one of the run on commit d8e57ca below. This was the second recorded attempt.

Two changes made it:

- The critical view carries the segment-1 local bit lines of the fifteen stand-in columns as one line of
  fifteen-fold devices a port (``m=15`` on the kit's devices, which gave the same drain current as fifteen
  copies in a check at tt). Those lines hold no real cell, so they move alike, and the merged line carries
  all fifteen NAND2 inputs. The view drops from 3,616 to 3,392 kit devices and a critical or read_access
  run from 2,393 to 2,254 MB. At tt, side by side with the old view, the critical run printed the same
  errors, checked bits, word-line and write-release figures at both supplies in 2 to 3 % less time, and
  read_access the same figures to six digits. tests/test_critical_view.py compares the merged devices
  with curkey_lbl.
- ``.ci/run`` now gives signoff eight simulations at a time on this machine. It still counts the worst mix
  that signoff can start, three whole-macro runs of at most 3.9 GB beside critical-view runs in every
  other place, now of at most 2.25 GB, and keeps 0.5 GB for the system: 3 x 3,970 + 5 x 2,290 + 500 MB
  of the machine's 24,103 MB. The least memory available during the run, sampled every 10 s, was 1.19 GB.

The runs added up to 332 minutes of simulation (critical 185, read_access 49, macro 30, cell_mismatch 14,
leakage 10, bias_wake 10, read_power 9, periphery 9, ctrl_hold 8, model 7, the rest 2). The macro run and
seven critical runs started at once; the last critical run (fs_cold at 1.98 V) ended at 39 minutes, the
macro at 30, and read_power and leakage, which the locked order of the rows starts after the forty
cell_mismatch runs, began at 34 minutes, after the macro had ended, and closed the rows at 43.6 minutes.
The model bench runs up to three simulations of its own inside its place, so at times ten ngspice
processes ran on the eight cores.

First attempt
~~~~~~~~~~~~~

The whole run of ``.ci/run`` in a clean clone with an empty HOME, on commit d8e57ca, took 55 minutes
(3300 s), against the 50 minutes aimed at and the 74 minutes (4421 s) of the two-port design before this
work: 15 s for the build and the tests, 216 s for ``signoff run`` on signoff/column.toml, which now runs
beside signoff/curkey.toml, and 3279 s for ``signoff run`` on signoff/curkey.toml, of which 3146 s went to
the rows and 132 s to the three planted faults. Both configurations ended SIGNOFF PASS. ``.ci/run`` gave
signoff seven simulations at a time: it allows three whole-macro runs of 4.1 GB and a critical-view run of
2.45 GB in every other place, which is what this 24 GB machine holds (the failure note "CI out of memory
with the two-port benches"). The runs added up to 351 minutes of simulation, against 466 before.

.. list-table::
   :header-rows: 1

   * - Bench
     - Minutes of simulation in CI, before
     - After
     - What changed
   * - macro
     - 40.7
     - 29.7
     - maximum step 250 ps instead of 100 ps
   * - critical
     - 245.4
     - 194.9
     - maximum step 250 ps instead of 100 ps
   * - read_access
     - 63.6
     - 49.8
     - maximum step 30 ps instead of 20 ps
   * - read_power, leakage
     - 20.2
     - 20.7
     -
   * - bias_wake, ctrl_hold, periphery, out_latch
     - 57.7
     - 27.8
     - capped at 20 ps instead of their 2 to 5 ps print step; periphery has 15 runs instead of 5, for its
       rows at both temperature ends
   * - droop, lbl
     - 1.0
     - 1.2
     -
   * - cell_mismatch
     - 23.3
     - 15.8
     - capped at 20 ps
   * - model, flow, logic_bench
     - 14.2
     - 12.3
     - the transistor read access of the model bench at tt only
   * - planted faults, after the rows
     - about 7 minutes of wall time
     - 2.2 minutes of wall time
     - bias_enable_latched reruns the model bench at ff_hot, now without its transistor read access

The order of the runs follows the rows, locked ones first. The macro run and six critical runs started at
once (tt, ss_cold and ff_hot at both supplies), the other four critical runs at 17 to 18 minutes, and the
read_access runs from 24 minutes as the slow critical runs ended. The macro ended at 30 minutes and the last
critical run (fs_cold at 1.98 V) at 42 minutes. read_power and leakage, the two whole-macro runs of about
ten minutes, start only after the forty cell_mismatch runs, so they began at 42 minutes and leakage ended
the rows at 52.8 minutes. The faults then took the rest.

This run was the first recorded attempt at the 50 minutes and missed them. What remained, as that run
showed it:

- The work itself. 351 minutes of simulation at seven at a time was 50.1 minutes with perfect packing, and the
  faults added 2.2 minutes, so no order of those runs could bring CI within 50 minutes on this machine.
- The critical view was 195 of the 351 minutes, and its cold corners take half again as many iterations as
  the warm ones. Nearly every device in it carries a checked bit or a judged word line. The exception is
  the stand-in columns' segment-1 local bit lines (210 of 3,616 devices), which only hold the other input
  of each NAND2 high, so a lighter view has to come from them or from fewer iterations, and either must
  leave the errors, the checked bits and the figures of the row unchanged.
- An eighth simulation would bring the packing bound to 44 minutes, but it did not fit in memory in the
  worst mix of three whole-macro runs beside five critical-view runs (3 x 3.9 + 5 x 2.4 = 23.7 GB of the
  machine's 23.5 GB). It would take critical-view runs of at most about 2.2 GB, or an order of the runs in
  which the three whole-macro runs can never meet.
- The tail: leakage and read_power started 42 minutes in, in the locked order of the rows, and take ten
  minutes each.

Before and after
----------------

The table below gives the worst value of every row before the work on two cores (the CI run on commit
df70ef1) and after it (the two-core CI run on commit 6d1e030), each over every corner, supply, temperature and
sample that the row names, with the limit as it now stands (``make datasheet-compare``). Error counts and
checked bits are the same in both, and every access time and stage is within 1 ps. The read power of port A
alone fell by 0.3 % (0.7290 to 0.7269 mW), from the 250 ps step and the device bypass of read_power (0.2 % and
0.07 % in the runs at tt under "Run time"). The leakage is the same to four digits. The input setup moved by
3 ps and the clock-to-open time by 1 ps with the shorter ctrl_hold and periphery steps, and port B's idle
precharge by 0.4 uV, on a line that must not move at all. The model's agreement went from 1.297 to 1.300 % on
port A and from 0.603 to 0.599 % on port B, as its transistor read access moved under bypass.

.. include:: datasheet_compare.rst
