The drawn bit column
====================

curkey_column is one bit of the two-port register file: sixteen 10T cells, and for each read port two local
bit lines with their forced keepers and the NAND2 that drives the port's global bit line. It is drawn by one
Magic script, layout/curkey_column.tcl, which paints the bit cell from rectangles and places the keepers
and NAND2s with the PDK's own device generators. ``make layout`` writes build/layout/curkey_column.gds.

The column is 9.10 by 71.16 um (647.6 um2, 40.5 um2 a bit). The bit cell is 9.10 by 2.58 um (23.5 um2).

.. image:: curkey_column.png

Floorplan
---------

From top to bottom the column holds segment 0 (words 0 to 7), port A's keeper strip, port B's keeper strip
and segment 1 (words 8 to 15). Word 0 sits at the top edge and word 15 at the bottom edge, so they stay the
rows farthest from their NAND2s. Cells are mirrored in pairs about a shared substrate tap row, and every
read stack has the same orientation toward its local bit lines. Each segment keeps 0.2 um from the strips,
because the S line of its end cell would otherwise come too close to the strip's well row in li.

Each strip is the keeper strip of the one-port column: the keeper of the segment 0 line in its upper half,
the keeper of the segment 1 line in its lower half, and the NAND2 split between them. Each half holds a PMOS
row (precharge, keeper inverter, transmission gate, hold PMOS, keeper and one NAND2 pull-up) above an NMOS
row (keeper inverter, transmission gate and one NAND2 stack device). The NAND2 pull-ups are 2 um wide and
grow downward from the PMOS row, so everything below them sits 1 um lower than in the drawing with 1 um
pull-ups, and each strip is 14.74 um tall. Port B's strip cannot take a second finger at the column's right
edge, which is why the strips grew in height and the column kept its pitch. Port B's strip is the
same drawing moved 2.2 um to the right, so its local bit line vias, its NAND2 output and its stack node land
on x positions that port A's lines do not use. Port A's segment 1 line therefore passes through port B's
strip, and port B's segment 0 line passes through port A's strip. Both strips keep the VDD shield between
the TB track and the line track, as described in the failure note on the LBL and TB coupling.

The bit cell
------------

The cell has three diffusion strips side by side, all with their gates along the column:

- the write and storage NMOS in one diffusion (WBL, MAX0, S, MPD0, VSS, MPD1, SB, MAX1, WBLB),
- the two high-threshold pull-ups in a well column that runs the whole length of the segment,
- both read stacks in one diffusion around their shared VSS contact (LBL, MRW, X, MRD, VSS, MRDB, XB,
  MRWB, LBL_B). X and XB are plain diffusion between two gates, with no contact.

The three word lines cross the cell on metal1 over the diffusion. Their gates are contacted on the tap row
side and strapped down to their own track in li, so a strap passes under the other tracks. The S and SB
gates are contacted on the far side. There S runs in li to MPD1, MPU1 and the joined gates of MRD and MRDB,
and SB runs on metal1 to MPD0 and MPU0, so the two routes cross without touching. WBL, WBLB and VDD leave
the cell at the tap row side, LBL and LBL_B at the far side. Each cell has its own well tap beside the VDD
contact of the pull-ups.

Two spacing rules weigh most on the cell's height. A poly contact must keep 0.235 um from P diffusion, which includes the
substrate tap row (see the failure note on the gate contacts of the compact cell), and every gate contact
must keep 0.19 um from N diffusion.

Wires
-----

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Runs
     - x (um)
   * - RWL0 to RWL15, RWLB0 to RWLB15, WWL0 to WWL15
     - metal1
     - across, to both side edges
     -
   * - PREB, T, TB and PREB_B, T_B, TB_B
     - metal1
     - across each strip, to both side edges
     -
   * - WBL, WBLB
     - metal2
     - along, whole height
     - 0.48, 3.80
   * - VDD, VSS
     - metal2
     - along, whole height
     - 4.90, 7.52
   * - LBL0, LBL1
     - metal2
     - along, from the segment to port A's strip
     - 6.42
   * - LBL_B0, LBL_B1
     - metal2
     - along, from the segment to port B's strip
     - 8.62
   * - GBL, GBL_B
     - metal3
     - from the strip middle down to the bottom edge
     - 3.30, 5.50

In each cell the word line tracks lie 0.945 um (WWL), 1.295 um (RWL) and 1.645 um (RWLB) from the tap row.
VSS lies between the two ports' local bit lines of a segment. A line that must stay high floats through its
forced-off window while the other port's line beside it may fall, so the shield keeps that coupling off it.

Every port is labelled on metal in the top cell in the schematic's port order (RWL0 to RWL15, RWLB0 to
RWLB15, WWL0 to WWL15, WBL, WBLB, PREB, T, TB, PREB_B, T_B, TB_B, GBL, GBL_B, VDD, VSS). The word lines,
PREB, T and TB of both ports are labelled at the left edge, everything else at the bottom edge. LBL0 and
LBL_B0 (top edge) and LBL1 and LBL_B1 (bottom edge) carry labels that are not ports, for probes.

Results
-------

``signoff run signoff/column.toml -j 3`` on commit b83b783 (build/signoff/column) ended with SIGNOFF PASS:
zero DRC errors in the KLayout deck and in Magic's full rules, an LVS match of 196 devices and 60 ports
against spice/curkey_column.spice, and the planted fault column_lbl_short caught by LVS. Both rows were
simulated on the extracted column.

.. list-table::
   :header-rows: 1

   * - Corner
     - droop (mV)
     - coupling, port A falling (mV)
     - coupling, port B falling (mV)
     - coupling row (mV)
   * - tt
     - 8.62
     - 0.24
     - 7.24
     - 7.24
   * - ss_cold
     - 7.93
     - 0.23
     - 6.61
     - 6.61
   * - ff_hot
     - 8.04
     - 0.29
     - 6.70
     - 6.70
   * - sf_hot
     - 2.77
     - 0.32
     - 1.60
     - 1.60
   * - fs_cold
     - 7.79
     - 0.22
     - 6.59
     - 6.59

Both rows allow 150 mV. The coupling bench (benches/coupling.sp) runs two columns in one transient. In the
first, port A reads word 1 (storing 1) while port B reads word 0 (storing 0) in the same segment, and
coupling_a_mv is the droop of LBL_B0. In the second the ports swap, and coupling_b_mv is the droop of LBL0.
Every other word stores 1, and both ports have droop.sp's timing: precharge off, 0.5 ns forced-off window,
50 ns evaluate. LBL0's figure is close to its own droop without an aggressor, so the falling LBL_B0 adds
little. Most of what is left on LBL0 is the step when TB falls at the end of the window (the extraction
gives 0.28 fF from TB to LBL0, against 0.13 fF from TB_B to LBL_B0).

The same run gives 258.3 fF of wiring in the whole column. The wire capacitance of each net of one column,
summed over every capacitor on the net in build/extracted/curkey_column.spice, is given below. The array and
the critical view carry these as their wire loads.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Of which to VDD and VSS (fF)
   * - RWL0 (one word)
     - 2.64
     - 0.34
   * - RWLB0 (one word)
     - 2.40
     - 0.51
   * - WWL0 (one word)
     - 2.49
     - 1.06
   * - PREB, T, TB
     - 7.00, 6.14, 7.50
     - 3.79, 1.92, 5.26
   * - PREB_B, T_B, TB_B
     - 6.90, 6.17, 7.14
     - 3.78, 1.94, 5.25
   * - LBL0, LBL1
     - 9.31, 11.91
     - 5.15, 6.73
   * - LBL_B0, LBL_B1
     - 10.30, 8.65
     - 6.82, 5.34
   * - GBL, GBL_B
     - 10.06, 8.35
     - 5.36, 4.90
   * - WBL, WBLB
     - 13.23, 16.85
     - 6.36, 7.21

LBL1 and LBL_B0 are the longer lines of their ports, because each passes through the other port's strip.

Drawing record
--------------

The column was first drawn by extending the one-port cell, and then with a compact cell. Each row below is
one drawing and its result in ``signoff run signoff/column.toml --only drawn`` (or ``--only drc``).

.. list-table::
   :header-rows: 1

   * - Drawing
     - What changed
     - Result
   * - First cut
     - The generator cell of the one-port column with port B's two devices beside port A's, an RWLB track
       reached in li under RWL, and port B's strip added below port A's.
     - DRC clean in both decks and LVS match at the first run. Column 9.10 by 96.84 um (55.1 um2 a bit),
       cell 9.10 by 4.46 um (40.6 um2). The whole run of signoff/column.toml passed, with droop at most
       39.5 mV and coupling at most 37.4 mV (both at ff_hot).
   * - Compact cell, 1
     - The cell drawn from rectangles as described above, with the column around it.
     - LVS match. DRC failed on four rules: li enclosure of the well tap contact (li.5), well tap enclosure
       of its contact (licon.7), word line gate contacts 0.165 um from the tap row (licon.14), and pull-up
       gate contacts 0.19 um from their P diffusion (licon.9 with psdm.5a).
   * - Compact cell, 2
     - Wider well tap and its li, word line gate contacts moved 0.03 um away from the tap row, pull-ups
       0.045 um shorter at the far side.
     - LVS match. DRC failed only on licon.9 with psdm.5a, now between the word line gate contacts and the
       substrate tap row, which counts as P diffusion.
   * - Compact cell, 3
     - Tap row narrowed from 0.40 to 0.32 um.
     - DRC clean in both decks, LVS match. Column 9.10 by 67.16 um.
   * - Wider pull-ups
     - NAND2 pull-ups from 1 to 2 um, with the NMOS row, the T and PREB tracks and the tap rows of each strip
       half moved 1 um down.
     - DRC clean in both decks, LVS match and the planted fault caught at the first run. Column 9.10 by
       71.16 um. This is the drawing in use.

The aim was 15 um2 a bit for the cell, and the compact cell misses it at 23.5 um2. The column width is set
by the two keeper strips (9.10 um, with port B's strip moved 2.2 um to the right), and at that width a
15 um2 cell would have to be 1.65 um tall. Three metal1 word lines over a 1.0 um read diffusion, plus a gate
contact row on each side and the S line, need about 2.5 um. A cell near 15 um2 would need narrower strips as
well as a cell with its word lines in poly across the diffusion, which was not tried.

Compared with the first cut, the compact cell shortens every local bit line by 42 % and takes about 2 fF of
wire off each of them. The droop figure fell from 38.2 to 8.6 mV at tt, but the line does not move less at
the keepers' return. A copy of the droop bench with two more measures, run by ``signoff sim`` at tt on the
extracted netlist of each drawing, shows where the difference lies. At the end of the forced-off window
LBL0 stood at 1.793 V on the first cut and at 1.831 V on the compact cell, above the supply. The rising RWL0
couples into the line in both drawings, and on the compact cell X is a small piece of diffusion between two
gates instead of two contacted drains and a metal1 bridge, so it takes back less of that charge. The step
when TB falls and the keepers return was 31 mV on the first cut and 40 mV on the compact cell, so the low
figure mostly means that the step starts higher. X stood at 0.03 V before the read in both drawings.
