Block leakage of the model bench read negative
==============================================

In the first complete run at tt the model's periphery leakage came out at -0.036 uA. The supply current of the
decoder deck swung between -6.9 and +20.6 uA during the stretch with the clock stopped, and in the column
deck the write driver's supply alternated between +5.76 and -5.76 uA from one time point to the next.

Cause. There were two. The trapezoidal rule rang on the supply branches once the circuit was quiet and the
time step had grown, so the average of a stretch was the small difference of two large swings. The
averaging window also ended on the edge of RE rising for the next stretch, and that edge's charge current
outweighed the leakage.

Fix. The block decks integrate with Gear, and each averaging window ends 1 ns before the next pin change, as
in the leakage bench. The supply currents then move smoothly. At tt the periphery is still settling by about
10 nA across its window, which stays in the figure as in the leakage bench. At ff_hot the model's standby
leakage (array, periphery and disabled bias) came to 2.43 uA against 2.50 uA from the leakage bench on the
whole macro.

The column deck also stopped at its very last time point with "Timestep too small" on the latch supply, with
either integration method at a 20 ps maximum step. At 10 ps and at 25 ps it ran through, and the block decks
now step at most 10 ps.
