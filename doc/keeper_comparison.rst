Forced keeper against a conventional keeper
-------------------------------------------

The forced keeper is held off for the first part of evaluation, so a selected stack never fights it. To see
what that buys, we compare it with a conventional keeper on the same line. The conventional keeper is
curkey_lbl with T held high and TB held low, so the transmission gate is always on, M1 is always off and the
keeper's gate follows the line's inverter from the start of the read. Each keeper is tried at its built
width (0.42 um, L 0.15 um, high-threshold PMOS) and at two and four times that width.

``make keeper-compare`` runs the keeper bench (benches/keeper.sp) once at tt (1.8 V, 27 C) and once at
ss_cold (1.62 V, -40 C). The deck holds the six lines side by side. Each is the line of the lbl bench
(eight 10T cells with port B's stacks off and its line held high, the 4 fF wire estimate, the NAND2 with
8 fF on GBL) with its own drive and its own supply for curkey_lbl. The wider keepers are copies of the
built curkey_lbl netlist that make writes with only the keeper's size changed. The forced line at the built
width reproduces the lbl bench: 0.0663 ns and 30.7 mV at tt, 0.0816 ns and 28.1 mV at ss_cold, equal to
the lbl bench's own figures on the same commit to the third digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured as
   * - local bit line delay
     - read word line 50 % to the local bit line at half supply, in the read of a stored 1, as in the lbl
       bench. A read fails when the line does not reach half supply before its word line falls.
   * - read energy
     - charge drawn from the supply of curkey_lbl (precharge device, keeper and inverter) over the 10 ns
       cycle from the rise of PREB in that read to the next rise of PREB, so the precharge after the read is
       included, plus the charge into T and TB while each one's source is rising or high, all times the
       supply. The bit cells, the NAND2 and the drive of PREB and the word lines are not counted.
   * - of which T and TB
     - the part of the read energy that charges the gates of M1, M2 and M3 on one line. The T and TB wires
       and the delay chain are not in the bench.
   * - hold drop
     - supply minus the lowest level of the line in the next read, of a stored 0, while its word line is
       high

.. include:: keeper_comparison_table.rst

Every case read at both corners, so even the conventional keeper at four times the width still loses to
one stack. The figures come from the schematic line with its estimated load (the extracted column puts
10 fF on each local bit line), so the delays are shorter than the stage in read_access and only the
comparison between the cases carries over.

With the forced keeper the width costs the read almost nothing. From the built width to four times it the
local bit line stage grows by 3 % and the read energy by 7 % at tt, while a conventional keeper four times
as wide is 1.74 times slower than the forced one of that width and takes 2.15 times its energy. Even at the
built width the conventional keeper costs 8 % in delay and 10 % in energy. A wider forced keeper does not
hold a line better, though. Its gate falls from VDD when T rises and couples a step down onto the line
(the failure note "Keeper turn-on pulled down a line that must stay high"), so the dip grows from 31 to
55 mV at tt, while a conventional keeper's dip shrinks from 29 to 21 mV. The built width gives the smallest
dip of the three, so we keep it.
