March on the transistors never started
======================================

The first short runs of ``make march`` (120 ns at tt) showed RE, REB and WE low at the macro's pins
throughout: curkey_bist stayed idle in d_cosim after BIST_START rose, and BIST_FAIL read unknown.

Cause. The deck held RST_N low from time 0 and released it at 3 ns. The collar's state registers reset
asynchronously on the falling edge of RST_N, and a signal that starts low has no falling edge in the
digital simulation, so the registers began unknown. The state fell to idle through the default branch at
the first falling edge of CLK, but the register that holds BIST_START at the falling edge before stayed
unknown, and the start condition (BIST_START high and that register low) was never true. The logic bench
passed because its reset has an edge.

Fix. The march decks hold RST_N high for the first nanosecond and pull it low from 1 to 3 ns, so the
reset sees an edge. A probe of the collar alone in d_cosim with that drive raised RE and REB at 15 ns and
WE at 25 ns, as the march expects. rtl/curkey_bist.sv also carries the same timescale as the model now.
