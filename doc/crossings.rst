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
three simulations at a time and one ngspice thread each. The droop runs on the column's own configuration, so
it simulates the extracted column (folders ``droop_*``), and the leakage simulates the macro with its sixteen
extracted columns. Every other bench reaches only leaf schematics. A crossing is a
locked corner with one override, so it keeps that corner's res and cap.

.. list-table::
   :header-rows: 1

   * - Run folder
     - Locked corner and override
     - Process, temperature, supply
     - Benches
   * - ss_cold_1v98
     - ss_cold, ``--at vdd=1.98``
     - ss, -40 C, 1.98 V
     - cell_mismatch (no mismatch), lbl, out_latch, periphery, ctrl_hold, bias_wake, droop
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
bias, and droop for the column. The leakage is not run at the four crossings, because ff_hot already has
the fastest devices at the highest supply and temperature, and each crossing lowers one of them.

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

All figures are from one run of ``make crossings``. The droop and the leakage are on the extracted column,
every other figure on the schematics.
The limits are those of the rows of ``signoff/curkey.toml`` that judge each figure, and the specification's
20 uA for the leakage. A column is a run folder from the table above. An empty cell was not run.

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
     - leakage_clock_high
   * - cell_mismatch, errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0 in 40 samples
     - 0 in 40 samples
     -
   * - lbl, keeper_gate_drop_mv
     - at most 100
     - 8.3
     - 6.7
     - 10.0
     - 5.1
     -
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
     -
   * - out_latch, t_latch_ns
     - at most 0.6
     - 0.187
     - 0.212
     - 0.287
     - 0.232
     -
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
     -
   * - periphery, t_open_close_ns
     - at most 0.2
     - 0.039
     - 0.047
     - 0.043
     - 0.056
     -
     -
     -
   * - periphery, wdrv_lag_ns
     - at least 0
     - 0.188
     - 0.272
     - 0.280
     - 0.242
     -
     -
     -
   * - periphery, preb_lead_ns
     - at least 0
     - 0.100
     - 0.135
     - 0.163
     - 0.145
     -
     -
     -
   * - periphery, preb_lag_ns
     - at least 0
     - 0.213
     - 0.302
     - 0.313
     - 0.278
     -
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
     -
   * - ctrl_hold, setup_ns
     - at most 1.2
     - 0.572
     - 0.555
     - 0.932
     - 0.573
     -
     -
     -
   * - bias_wake, t_wake_ns
     - at most 5
     - 1.12
     - 1.75
     - 1.72
     - 2.51
     -
     -
     -
   * - droop, droop_mv
     - at most 150
     - 53.5
     - 29.0
     - 30.0
     - 39.2
     -
     -
     -
   * - leakage, i_leak_high_ua
     - at most 20
     -
     -
     -
     -
     -
     -
     - 2.03
   * - leakage, i_leak_ua (clock stopped low, same run)
     - at most 20
     -
     -
     -
     -
     -
     -
     - 2.50

Every block works at every crossing. The input latches first missed both of their rows at sf, -40 C, with
the setup at 1.37 ns and six hold errors, because the delay cells ahead of the latches settled too late with
slow PMOS at the cold end. The RTL now uses the shorter kit delay cell, and that crossing is kept as the rows
``input_setup_sf_cold`` and ``input_hold_sf_cold`` of the configuration (the failure note "Input latches
settle late at sf, -40 C").

The leakage currents are still falling slowly at the end of each window (about 0.5 % over the last 2.5 ns in
a scratch rerun with the current written out), so the averages err a little high. In the stopped-high
stretch T was high and VBN at VDD, so the bias was off as intended.
