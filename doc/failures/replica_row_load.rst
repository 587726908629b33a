Replica rows and periphery bench kept the first-cut wire estimates
==================================================================

The model bench's decoder deck loads each read word line with sixteen read gates and 31.9 fF of wire, the
array's estimate at the drawn column pitch. In its first run at tt (``signoff sim signoff/curkey.toml model
--corner tt``, schematic decoder) the replica RQ crossed half supply 40 to 45 ps after the far read word
line, so RQ no longer tracked a word line.

Cause. When the column was drawn, the array's word-line, PREB, T and TB estimates moved to sixteen drawn
pitches (30 fF across the array and 1.9 fF in the drawn column on a read word line, 32 and 2.0 fF on a
write word line, 91, 82 and 104 fF on PREB, T and TB). The decoder's replica rows, which must carry the load
of a word line, kept the first cut's 13 fF on RQ, RQB and WQ. The periphery bench kept 13 fF on each word
line and 15 fF on PREB, T and TB, so its timing rows were judged against lighter loads than the macro's.

Fix. RQ and RQB carry 31.9 fF and WQ 34 fF, the same wire as the word lines, and the periphery bench loads
its word lines, PREB, T and TB with the same drawn-pitch figures. The bench keeps 11 um of gate on OPEN,
which now drives only the input latches' inverter and the two enable latches, so it errs on the heavy side.

After the change, with the input latches of the routed-flow fix already in place, ``periphery`` at the five
corners (run folder build/lead/periphery, schematic) still met every row, with the precharge leading the
first word line by at least 0.056 ns (ff_hot, 0.093 ns before), and ``read_access`` at tt and ss_cold
(build/lead/read_access, extracted column) gave 1.374 ns at ss_cold and -40 C, against 1.372 ns before, with
the window 8.55 times the local bit line stage. ``critical`` at ss_cold (build/lead/critical_ss_cold) read
all 93 bits at 1.62 and 1.98 V.
