Collar misses setup and hold in the slow Liberty view
=====================================================

The first run of the flow_bist bench (``signoff sim signoff/curkey.toml flow_bist --corner tt``) routed
curkey_bist cleanly but timed it at -0.662 ns of setup slack and -0.874 ns of hold slack in the slow view
(ss_n40C_1v60). The fast view (ff_n40C_1v95) met both.

Cause. There were three separate misses.

- The pass-through from WE to MACRO_WE ran through an input buffer, a mux2_4 and an output buffer, 1.16 ns
  in all, against the 0.5 ns that a system settling 2.0 ns before the rising edge leaves. The mux2_4 alone
  took 0.63 ns.
- The compare of Q and QB into the single BIST_FAIL flop took 1.84 ns after Q, four levels of logic with two
  NOR4s, and dfrtn_1 needs 0.46 ns of setup in the slow view. Q comes at the 3.5 ns access time, so the
  compare has about 1.5 ns and the clock tree's delay to the falling edge.
- The hold miss was the removal check of RST_N. dfrtn_1 has a removal time of about 1.3 ns in the slow view
  and the clock tree adds about 0.6 ns, so a release held only 0.3 ns past the falling edge fails.

Fix. Each run below is the same command, with its own run folder, on the working tree before commit
249153f. Slacks are in ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - setup, slow
     - hold, slow
     - setup, fast
     - hold, fast
   * - 1
     - none
     - -0.6621
     - -0.8735
     - 0.1914
     - 0.0277
   * - 2
     - no port buffers, RST_N held 2.0 ns after the falling edge
     - -0.2440
     - 0.1809
     - 0.3377
     - 0.0777
   * - 3
     - compare into sixteen sticky flags, system settling 2.5 ns before the rising edge
     - 0.0577
     - 0.2230
     - 0.8385
     - 0.0788

In run 2 the worst setup paths were the compare (-0.244 ns) and WE through its mux2_4 (-0.163 ns, 0.64 ns
of mux). In run 3 rtl/curkey_bist.sv compares each bit of Q and QB into its own sticky flag at the falling
edge, and BIST_FAIL is the OR of the flags after the flops, so only one XOR level and its merge stand between
Q and a flop. BIST_FAIL rises at the same falling edge as before. The SDC asks the system to settle 2.5 ns
before the rising edge in pass-through, which gives the multiplexer 1.0 ns. Both changes were made together
and timed in one run. ``signoff sim signoff/curkey.toml logic_bench --corner tt`` on the changed RTL gave
failures = 0, unknown_outputs = 0, bist_failures = 0, bist_cycles = 321 and 100 % in every fault class. The
march on the transistors (``make march``) was not run again.
