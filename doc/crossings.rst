Crossings of the corners
========================

The locked corners tie each process to one end of each range: ss_cold is ss at 1.62 V and -40 C, ff_hot is
ff at 1.98 V and 125 C, and the skewed corners sit at 1.62 V, sf_hot at 125 C and fs_cold at -40 C. The
specification allows every supply from 1.62 to 1.98 V and every temperature from -40 to 125 C, so a block
could also fail where a process meets the other end of a range. Before we count the corners as closed, each
block's shortest bench runs once at these crossings, outside CI.

Runs
----

``make crossings`` makes every run below, each in its own folder under ``build/crossings/``, with at most
three simulations at a time and one ngspice thread each. The droop and coupling runs are on the column's own
configuration, so they simulate the extracted column (folders ``droop_*``), and the leakage simulates the
macro with its sixteen extracted columns. Every other bench reaches only leaf schematics. A crossing is a
locked corner with one override, so it keeps that corner's res and cap. The benches cover port B beside port
A: periphery runs both ports' decoders, precharge and chains, bias_wake both biases, and cell_mismatch reads
the cell through both ports.

.. list-table::
   :header-rows: 1

   * - Run folder
     - Locked corner and override
     - Process, temperature, supply
     - Benches
   * - ss_cold_1v98
     - ss_cold, ``--at vdd=1.98``
     - ss, -40 C, 1.98 V
     - cell_mismatch (no mismatch), lbl, out_latch, periphery, ctrl_hold, bias_wake, droop, coupling
   * - ff_hot_1v62
     - ff_hot, ``--at vdd=1.62``
     - ff, 125 C, 1.62 V
     - the same
   * - sf_cold
     - sf_hot, ``--at temp=-40``
     - sf, -40 C, 1.62 V
     - the same
   * - fs_hot
     - fs_cold, ``--at temp=125``
     - fs, 125 C, 1.62 V
     - the same
   * - ff_cold
     - ff_hot, ``--at temp=-40``
     - ff, -40 C, 1.98 V
     - the same
   * - mismatch_fs_hot
     - fs_cold, ``--at temp=125``
     - fs, 125 C, 1.62 V
     - cell_mismatch, 40 samples
   * - mismatch_ss_hot
     - ss_cold, ``--at temp=125``
     - ss, 125 C, 1.62 V
     - cell_mismatch, 40 samples
   * - leakage_clock_high
     - ff_hot, ``--at clock_high=1``
     - ff, 125 C, 1.98 V
     - leakage, clock stopped high after a read

The benches stand for the blocks as follows: cell_mismatch for the bit cell, lbl for the local bit line with
its forced keeper, out_latch for the global bit line driver and output latch, periphery for the decoder,
precharge generator and write driver, ctrl_hold for the input latches, bias_wake for the delay chain and its
bias, and droop and coupling for the column. ff at -40 C is the fast, cold point where the precharge turns
off closest ahead of the read word lines, which the review of the built two-port periphery found (finding 28
of :doc:`design_review`). The leakage is not run at the crossings, because ff_hot already has the fastest
devices at the highest supply and temperature, and each crossing lowers one of them.

Leakage with the clock stopped high
-----------------------------------

The clock may stop high after a read. The latched read enable then stays high, the read word line of that
word stays up, the precharge is off and T is high. The bias is enabled by the RE pin, or by the latched read
enable only while T is low, so with RE low it must be off here. The leakage deck takes this case when its
parameter ``clock_high`` is 1. The run then goes on past the all-ones stretch: RE rises in a stopped cycle,
word 0 is read, and the clock is left high with RE low for three cycles. The current is averaged over the
last 10 ns, as in the other stretches, and the read must return all ones (``high_read_errors``).

With ``clock_high`` at its default of 0 the run ends after the all-ones stretch, so the CI run of the
leakage row does not pay for this case. A bench that no row uses would not cost CI time either, because
``signoff run`` notes such a bench and does not run it, but the parameter needs no entry in the
configuration.

Resistors and capacitors
------------------------

The bias and the column contain no kit resistor or capacitor. Every device of curkey_delay_bias,
curkey_bitcell, curkey_lbl and curkey_gbl_driver is a transistor, and the wire estimates of the schematic
reference are ideal capacitors. The res and cap corners therefore have nothing of their own to move in these
blocks, and a crossing of res or cap with the other ranges would repeat the runs above. The case of the
passives is the drawn column's extracted wiring against the schematic estimates, which "Timing and run time"
compares stage by stage.

Results
-------

The figures are from one run of ``make crossings`` on commit 05aba0e, the design with the 2 um NAND2
pull-ups, the redrawn column and the precharge taken ahead of the delayed RCLK, in the run folders of the
table above. The droop and coupling are on the extracted column, every other figure on the schematics. The
limits are those of the rows of ``signoff/curkey.toml`` and ``signoff/column.toml`` that judge each figure,
and each figure is the worst that signoff printed for its row in that folder. The precharge rows are held at
both temperature ends, so their periphery runs also took each crossing to the other end of the range, and
the figure is the worse of the two. A column is a run folder. An empty cell was not run or has no limit.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - ss_cold_1v98
     - ff_hot_1v62
     - sf_cold
     - fs_hot
     - ff_cold
     - mismatch_fs_hot
     - mismatch_ss_hot
   * - cell_mismatch, errors (both ports)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0 in 40 samples
     - 0 in 40 samples
   * - cell_mismatch, write_margin_ns
     -
     - 4.72
     - 4.72
     - 4.73
     - 4.67
     - 4.74
     -
     -
   * - cell_mismatch, read0_margin_mv (worse port)
     -
     - 1116
     - 820
     - 1001
     - 747
     - 1113
     -
     -
   * - cell_mismatch, read1_margin_mv (worse port)
     -
     - 843
     - 789
     - 609
     - 843
     - 851
     -
     -
   * - lbl, keeper_gate_drop_mv
     - at most 100
     - 8.0
     - 6.3
     - 9.6
     - 4.9
     - 8.2
     -
     -
   * - lbl, hold_drop_mv
     - at most 100
     - 44.4
     - 17.8
     - 15.8
     - 34.1
     - 30.2
     -
     -
   * - out_latch, t_latch_ns
     - at most 0.6
     - 0.190
     - 0.214
     - 0.290
     - 0.234
     - 0.144
     -
     -
   * - out_latch, hold_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     -
     -
   * - periphery, t_open_close_ns
     - at most 0.2
     - 0.039
     - 0.046
     - 0.043
     - 0.056
     - 0.029
     -
     -
   * - periphery, wdrv_lag_ns
     - at least 0
     - 0.203
     - 0.286
     - 0.300
     - 0.258
     - 0.209
     -
     -
   * - periphery, preb_lead_ns and preb_lead_b_ns
     - at least 0.1
     - 0.180, 0.177
     - 0.221, 0.216
     - 0.247, 0.241
     - 0.276, 0.272
     - 0.141, 0.137
     -
     -
   * - periphery, preb_lag_ns and preb_lag_b_ns
     - at least 0
     - 0.294, 0.291
     - 0.405, 0.402
     - 0.410, 0.407
     - 0.390, 0.387
     - 0.290, 0.289
     -
     -
   * - periphery, preb_b_idle_mv
     - at most 100
     - 0.003
     - 0.006
     - 0.003
     - 0.006
     - 0.002
     -
     -
   * - ctrl_hold, hold_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     -
     -
   * - ctrl_hold, setup_ns
     - at most 1.2
     - 0.430
     - 0.377
     - 0.686
     - 0.424
     - 0.280
     -
     -
   * - bias_wake, t_wake_ns (worse of both biases)
     - at most 5
     - 1.08
     - 1.69
     - 1.67
     - 2.47
     - 0.80
     -
     -
   * - bias_wake, bias_after_write_ua
     - at most 0.1
     - 0.00004
     - 0.0014
     - 0.00002
     - 0.0011
     - 0.00004
     -
     -
   * - droop, droop_mv (extracted column)
     - at most 150
     - 14.3
     - 3.2
     - 3.3
     - 9.3
     - 9.3
     -
     -
   * - coupling, coupling_mv (extracted column)
     - at most 150
     - 12.7
     - 2.2
     - 1.9
     - 8.2
     - 7.7
     -
     -

Every block works at every crossing, on both ports, and every row that judges a figure above was met. The
precharge turns off least ahead of the read word lines at ff and -40 C, 0.141 ns on port A and 0.137 ns on
port B, against the 0.1 ns that the rows now ask. Before the precharge was taken ahead of the delayed RCLK
the same point gave 41 and 37 ps. The crossings' leakage run with the clock stopped high after a read,
leakage_clock_high, is the case of ``make leakage-after-read`` below.

Leakage with the clock stopped high, by hand
--------------------------------------------

Two hand runs take the whole macro with sixteen extracted columns at ff_hot to a clock stopped high with RE,
REB and WE low, each with its own row in benches/leakage_runs.toml (at most 20 uA averaged over the last
10 ns of the stopped-high stretch), its own run folder under build/hand/ and its own log. Each target fails
if its row is missed or not measured, or if word 0 did not read back as all ones on both ports.

``make leakage-after-read`` runs the leakage bench itself with ``clock_high`` at 1, so the clock stops high
after a read of word 0 on both ports. This is the case that ``make crossings`` runs as leakage_clock_high,
here with a row of its own and runnable alone. On commit 05aba0e that run, made by ``make crossings`` (folder
build/crossings/leakage_clock_high), gave 3.11 uA with the clock stopped high after the read, against 3.67 uA
with the clock stopped low in the same run, and both ports read word 0 back as all ones. So the bias is
off in that state, as it must be with RE and REB low once T has risen (a bias held on draws tens of
microamperes).

A write cycle with RE and REB high is legal, because WE wins. ``make leakage-after-write`` runs the leakage
bench on a copy whose pin drive, after the read of word 0, writes word 0 with both read enables high and
then stops the clock high. Its run at ff_hot (build/hand/leakage_after_write) on commit 3fe5a46, the design
of the runs above, gave 3.58 uA with both ports' read-back of word 0 correct, beside 3.11 uA after a read.
Before the 2 um NAND2 pull-ups the same case gave 3.62 uA. Before the bias enable ignored a read enable
latched in a write cycle, this case drew about 92 uA for one port.

Input latches at the corners
----------------------------

OPEN drives one more enable latch and its inverter four more address latches for port B, which costs hold
margin. ``ctrl_hold`` at the five corners and at sf, -40 C (``signoff sim signoff/curkey.toml ctrl_hold
--corner CORNER``, one folder per corner, schematic) gave no hold error anywhere and a setup of at most
0.701 ns (ss_cold) against 1.2 ns. Copies of the same decks with a heavier OPEN wire found the latches
failing when OPEN falls 0.287 ns after the clock at ss_cold and 0.2815 ns at fs_cold, about 10 ps earlier
than with one read port, which leaves about 0.07 ns over the 0.2 ns of the ``open_close`` row.
