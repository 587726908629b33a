Global bit line stage at 96 % of its budget on the two-port column
===================================================================

On the extracted two-port column the global bit line stage of port A (local bit line at 50 % to GBL at 50 %
at the latch) took 0.337 ns at ss_cold and -40 C, against its 0.35 ns row, and each femtofarad on GBL cost
about 14 ps there. The output latches are not drawn yet, and their wiring will land on this stage.

Cause. The NAND2 pulls GBL up through 1 um high-threshold PMOS. At 1.62 V and -40 C the high threshold leaves
them little overdrive, so they turn on late and then charge about 9 fF of wire with little current. The two-port column had added the second port's strip to the path of GBL.

Fix. The pull-ups are 2 um wide, which raises the NAND2's trip point as well as its drive. The width was
chosen on a scratch copy of the schematic reference column that carried the extracted loads of the
1 um column as lumped capacitors (9.1 and 11.4 fF on LBL0 and LBL1, 8.9 fF on GBL, and so on), run by
``signoff sim benches/read_hand_runs.toml read_access_reference --corner ss_cold --at temp=-40 --schematic``:

.. list-table::
   :header-rows: 1

   * - Pull-up width
     - Global bit line stage, port A (ns)
     - Port B (ns)
   * - 1 um
     - 0.303
     - 0.273
   * - 2 um
     - 0.199
     - 0.180
   * - 3 um
     - 0.168
     - 0.152

The lumped loads read 0.034 ns faster than the extracted column at 1 um (0.303 against 0.337 ns). With that
offset 2 um leaves about a fifth of the budget on the extracted column, and 3 um gains only 0.03 ns more for
50 % more leaking width, so 2 um was taken. The wider devices do not fit beside port B's strip
at the column edge, so they grow downward and the strips are 2 um taller (see "The drawn bit column"). On
the drawn column GBL carries 10.06 fF instead of 8.94 fF, since its strap across the strip and its metal3 run
past port B's strip are both longer.

The same width on the drawn column, from ``signoff sim signoff/curkey.toml read_access --corner
tt,ss_cold,ff_hot,sf_hot,fs_cold --at temp=-40,125 -j 3`` on commit b83b783 (extracted column, every other
block on its schematic), gives the stage below at every point, against the 0.28 ns that keeps a fifth of
the budget. Every read of both ports returned its data, and the access time was at most 1.471 ns (port B
1.411 ns) at ss_cold and -40 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Port A (ns)
     - Port B (ns)
   * - tt
     - -40 C
     - 0.140
     - 0.126
   * - tt
     - 125 C
     - 0.135
     - 0.121
   * - ss_cold
     - -40 C
     - 0.232
     - 0.208
   * - ss_cold
     - 125 C
     - 0.205
     - 0.184
   * - ff_hot
     - -40 C
     - 0.106
     - 0.096
   * - ff_hot
     - 125 C
     - 0.111
     - 0.100
   * - sf_hot
     - -40 C
     - 0.208
     - 0.187
   * - sf_hot
     - 125 C
     - 0.176
     - 0.158
   * - fs_cold
     - -40 C
     - 0.166
     - 0.149
   * - fs_cold
     - 125 C
     - 0.155
     - 0.139

The wider pull-ups leak while GBL sits low. The whole macro with its sixteen extracted columns drew 3.67 uA
at ff_hot with the clock stopped (``signoff sim signoff/curkey.toml leakage --corner ff_hot`` on commit
b83b783), so the 5 uA stretch still holds.
