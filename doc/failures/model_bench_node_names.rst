Decoder deck of the model bench stopped on its save line
========================================================

The first decoder deck of the model bench stopped with "PPerror: syntax error in line segment" on its save
line, which named the latch enable and the open signal as v(le) and v(open).

Cause. ngspice's control language reads ``le`` as the less-or-equal operator, so v(le) is not a vector name.

Fix. The nets are named latch_enable and open_latches in every deck of the bench. The bench fails on any line
of an ngspice log that reports an error, which is how the run stopped here rather than measuring nothing.
