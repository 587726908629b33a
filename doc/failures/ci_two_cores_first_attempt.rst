CI on two cores over 110 minutes
================================

``taskset -c 0,1 bash .ci/run`` in a clean clone with an empty HOME, on commit 6d1e030, ended SIGNOFF PASS
on both configurations in 123 minutes (7,397 s), against the 110 minutes aimed at. This was the first
recorded attempt.

Cause. The rows are 237.5 run-minutes and pack perfectly on two slots (119.0 minutes against 118.8), so only
less work helps. The critical view is 149 of those minutes. Its ten runs keep every checked bit and judged
word line, and none of ngspice's settings shortens them with every edge within 10 ps of the default run,
because the default run is itself up to 67 ps from a converged one on the falling word lines (see "Solver
settings that moved the critical view's edges").

Fix, so far. The block benches end after their last measured edge and step as coarsely as their figures
allow, device bypass runs in read_access, read_power and the macro, the model bench runs its decks one at a
time, and signoff/column.toml runs after signoff/curkey.toml. Together with a quieter machine these took the
work from about 350 to 245 run-minutes. The critical view is the next attempt's subject (see "On two cores" in
:doc:`../timing`), and the row stays in signoff/pending until it is met.
