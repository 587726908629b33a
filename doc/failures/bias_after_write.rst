Delay bias left on after a write with the clock stopped high
============================================================

The delay bias was enabled by RE + REL and not T. A write cycle with RE high is legal (WE wins), and it latches
REL high but never raises RQ, so T stays low. With the clock then stopped high and RE low, the bias and its
chain stayed on. The third round of the design review of the plan (finding 16) put this at about 92 uA at
ff_hot for one port, against the 20 uA leakage limit of the whole macro, and twice that with two ports.

Cause
-----

The T term only ends the hold in a read, because only a read raises T. Nothing in the enable knew that the
cycle was a write.

Fix
---

The enable is now RE + REL and not WEL and not T. A small inverter makes the complement of WEL, and one PMOS
(MPENABLED) in parallel with the REL and TN pull-ups and one NMOS (MNENABLED) in series with the REL and TN
stack turn the AOI21 into an AOI31. Port B's bias is the same cell on REB, RELB, WEL and T_B.

The new ``bias_after_write`` row of the bias_wake bench holds the bias in that state (RE low, REL high, WEL high,
T low) on its own supply. Its first run (``signoff sim signoff/curkey.toml bias_wake --corner ff_hot
--schematic``, run folder build/work/periphery/bias_wake_ff_hot, schematic) showed the enable working but still
missed the 0.1 uA limit at 0.422 uA. A scratch transient of the same state at ff_hot, with each PMOS on its own
supply, put 0.327 uA in MPENABLE and 0.099 uA in MPDIODESWITCH. Both are standard-threshold PMOS that sit off
with the full supply across them while the bias is disabled. MPENABLE drives ENABLE low, and MPDIODESWITCH
faces DIODE_SOURCE, which the PMOS diode pulls down to about 0.72 V once MNOFFP grounds VBP.

Both are now the high-threshold PMOS, as in the kit's standard cells. MPDIODESWITCH went from 2 to 2.5 um
to keep its on-state drop. The same scratch transient then gave 1.7 nA in total. With the enable term of
REL wired back in place of RE (the planted fault), that state draws 91.5 uA.

Results
-------

After both changes, from ``signoff sim signoff/curkey.toml bias_wake --corner CORNER --schematic`` (run folders
build/work/periphery/r2_bias_wake_CORNER, schematic). Port B's bias and chain gave the same figures as port A's.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_wake_ns
     - window_ns
     - bias_after_write_ua
   * - tt
     - 1.413
     - 0.484
     - 0.00003
   * - ss_cold
     - 2.633
     - 1.309
     - 0.00002
   * - ff_hot
     - 0.977
     - 0.316
     - 0.0017
   * - sf_hot
     - 1.636
     - 0.560
     - 0.0008
   * - fs_cold
     - 2.875
     - 1.179
     - 0.00002

Before the high-threshold change the bench gave t_wake_ns 1.392 at tt and 0.958 at ff_hot, with windows of
0.482 and 0.316 ns, so the wake and the window barely moved.
