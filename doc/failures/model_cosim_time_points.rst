Model access time read late in d_cosim
======================================

The first complete run of the model bench (``signoff sim signoff/curkey.toml model --corner tt``) gave
model_access_ns = 0.8847 against 0.8653 ns on the transistors. The model's own stages added up to 0.8577 ns,
and the interface accounts for 7 ps of ADC delay, d_cosim delay and half the DAC edge, so 20 ps were missing
from the equations.

Cause. The ADC bridges look at their inputs only at the analog time points. The deck stepped at most 20 ps, as
the transistor decks do, so the clock's half-supply crossing reached the model up to one step late. A
transient of pure XSPICE has few time points of its own to fall back on.

Fix. The model deck steps at most 1 ps. Reruns of the same deck gave 0.8657 ns with 2 ps steps and 0.8652 ns
with 1 ps steps, which is the stage sum plus 7.5 ps, and the run takes about 5 s. The interface test
(tests/test_cosim_interface.py) runs its stub at the same step.
