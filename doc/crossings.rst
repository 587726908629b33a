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

The figures are from one set of the runs of ``make crossings`` on the two-port design, made with the same
``signoff sim`` commands as the target but one simulation at a time in two streams beside a CI run, with the
same run folders. The crossing ff_cold was added afterwards and has not been run yet. The leakage run with
the clock stopped high after a read was not repeated for two ports; both cases of the clock stopped high
are the hand runs below. The droop and coupling are on the extracted column, every other figure on the schematics.
The limits are those of the rows of ``signoff/curkey.toml`` and ``signoff/column.toml`` that judge each
figure. A column is a run folder from the table above. An empty cell was not run or has no limit.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit
     - ss_cold_1v98
     - ff_hot_1v62
     - sf_cold
     - fs_hot
     - mismatch_fs_hot
     - mismatch_ss_hot
   * - cell_mismatch, errors (both ports)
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
     -
     -
   * - cell_mismatch, read0_margin_mv (worse port)
     -
     - 1140
     - 842
     - 1017
     - 773
     -
     -
   * - cell_mismatch, read1_margin_mv (worse port)
     -
     - 818
     - 768
     - 590
     - 819
     -
     -
   * - lbl, keeper_gate_drop_mv
     - at most 100
     - 8.3
     - 6.7
     - 10.0
     - 5.1
     -
     -
   * - lbl, hold_drop_mv
     - at most 100
     - 46.6
     - 18.7
     - 16.7
     - 35.5
     -
     -
   * - out_latch, t_latch_ns
     - at most 0.6
     - 0.187
     - 0.212
     - 0.287
     - 0.232
     -
     -
   * - out_latch, hold_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     -
     -
   * - periphery, t_open_close_ns
     - at most 0.2
     - 0.040
     - 0.047
     - 0.044
     - 0.057
     -
     -
   * - periphery, wdrv_lag_ns
     - at least 0
     - 0.203
     - 0.288
     - 0.301
     - 0.259
     -
     -
   * - periphery, preb_lead_ns and preb_lead_b_ns
     - at least 0
     - 0.053, 0.049
     - 0.084, 0.079
     - 0.079, 0.072
     - 0.098, 0.094
     -
     -
   * - periphery, preb_lag_ns and preb_lag_b_ns
     - at least 0
     - 0.291, 0.289
     - 0.402, 0.400
     - 0.406, 0.403
     - 0.386, 0.384
     -
     -
   * - periphery, preb_b_idle_mv
     - at most 100
     - 0.002
     - 0.005
     - 0.002
     - 0.005
     -
     -
   * - ctrl_hold, hold_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     -
     -
   * - ctrl_hold, setup_ns
     - at most 1.2
     - 0.423
     - 0.393
     - 0.680
     - 0.421
     -
     -
   * - bias_wake, t_wake_ns (worse of both biases)
     - at most 5
     - 1.14
     - 1.78
     - 1.76
     - 2.54
     -
     -
   * - bias_wake, bias_after_write_ua
     - at most 0.1
     - 0.00004
     - 0.0014
     - 0.00002
     - 0.0011
     -
     -
   * - droop, droop_mv (extracted column)
     - at most 150
     - 14.5
     - 3.0
     - 3.1
     - 9.3
     -
     -
   * - coupling, coupling_mv (extracted column)
     - at most 150
     - 12.8
     - 1.9
     - 1.6
     - 8.2
     -
     -

Every block works at every crossing, on both ports. ``signoff sim`` printed the rows bias_after_write,
droop and coupling as not measured in some of these runs, because a single figure far below its limit looks
to it like a value printed without its unit's prefix. The figures above are read from each run's log, where
they are printed in the units that the rows state. The benches now list these figures, and the leakage
currents, in their ``as_printed`` keys, so that signoff judges them as printed.

Leakage with the clock stopped high, by hand
--------------------------------------------

Two hand runs take the whole macro with sixteen extracted columns at ff_hot to a clock stopped high with RE,
REB and WE low, each with its own row in benches/leakage_runs.toml (at most 20 uA averaged over the last
10 ns of the stopped-high stretch), its own run folder under build/hand/ and its own log. Each target fails
if its row is missed or not measured, or if word 0 did not read back as all ones on both ports.

``make leakage-after-read`` runs the leakage bench itself with ``clock_high`` at 1, so the clock stops high
after a read of word 0 on both ports. This is the case that ``make crossings`` runs as leakage_clock_high,
here with a row of its own and runnable alone. It has not been run yet on the two-port design.

A write cycle with RE and REB high is legal, because WE wins. ``make leakage-after-write`` runs the leakage
bench on a copy whose pin drive, after the read of word 0, writes word 0 with both read enables high and
then stops the clock high. Its run at ff_hot (build/hand/leakage_after_write) gave 3.62 uA, with both ports'
read-back of word 0 correct. Before the bias enable ignored a read enable latched in a write cycle, this case
drew about 92 uA for one port.

Input latches at the corners
----------------------------

OPEN drives one more enable latch and its inverter four more address latches for port B, which costs hold
margin. ``ctrl_hold`` at the five corners and at sf, -40 C (``signoff sim signoff/curkey.toml ctrl_hold
--corner CORNER``, one folder per corner, schematic) gave no hold error anywhere and a setup of at most
0.701 ns (ss_cold) against 1.2 ns. Copies of the same decks with a heavier OPEN wire found the latches
failing when OPEN falls 0.287 ns after the clock at ss_cold and 0.2815 ns at fs_cold, about 10 ps earlier
than with one read port, which leaves about 0.07 ns over the 0.2 ns of the ``open_close`` row.
