Keeper-enable coupling pulled down a line that must stay high
=============================================================

The first drawing of the keeper strip ran the local bit line's track (met1, from
the precharge device to the NAND2 gate) alongside the TB track at 0.17 um, over
almost the whole column width. The extraction gave 0.87 fF between LBL0 and TB,
against about 10 fF on the whole line. TB falls when the keepers return, so each
line that must stay high took a step down at the end of the forced-off window,
before its keeper could restore it. The droop bench on the extracted column gave
droop_mv = 101.5 at ff_hot, against 30.2 on the schematic with its wire
estimates. The row allows 150 mV, but the plan's droop budget leaves 40 mV of
margin, which the coupling alone used up.

We put a VDD line on met1 between the TB track and the line track, tied to the
n-tap row through the VDD li strap of the precharge device. The strip grew by
0.3 um. The same bench then gave droop_mv = 43.2 at ff_hot.

Both figures are from ``signoff sim signoff/column.toml droop --corner ff_hot``
on the extracted column.
