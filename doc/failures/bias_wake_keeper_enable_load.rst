Delay-bias and periphery benches loaded T lighter than the array
================================================================

The delay-bias wake-up is judged on ``bias_wake``, which runs ten biases and chains of each port side by side,
each woken a different time before its next read. Each chain drove T and TB into the gates of 32 local bit
lines and 15 fF of wire, while in the array T and TB run across the sixteen columns and the lead-in,
seventeen drawn pitches of 5.83 and 7.23 fF (5.87 and 6.95 fF on port B's). The keeper's own T
device (M1 of curkey_lbl) is a high-threshold PMOS of 0.3 um length, but both ``bias_wake`` and
``periphery`` stood it in as a standard PMOS of 0.5 um.

Cause. When the array's wire estimates moved to the drawn pitch, the periphery and model benches took the new
loads and ``bias_wake`` kept the first cut's 15 fF. The 0.5 um length of the lumped T device matches no cell.

Fix. ``bias_wake`` now loads every T and TB as the model bench does: the lumped gates of 32 curkey_lbl (an
NMOS of 13.44 um on T, a high-threshold PMOS of 13.44 um at 0.3 um on T and one at 0.15 um on TB) and the
wire of seventeen pitches, 99.1 and 122.9 fF on port A and 99.8 and 118.2 fF on port B. ``periphery`` keeps
its loads with the T device at 0.3 um. Since the column was drawn again with the wider NAND2 pull-ups, the
wire is 104.4 and 127.5 fF (104.9 and 121.4 fF on port B's) in both benches and the model bench, and the
lumped PMOS gates of ``periphery`` are high-threshold, as in the cells.

The heavier T lengthens the settled window, and the first windows come within 5 % of it sooner. With
``signoff sim`` at fs_cold, on the schematic bias and chain, t_wake_ns went from 2.875 to 2.825 ns (window
1.179 to 1.256 ns), and at tt from 1.413 to 1.347 ns. Port B now has its own figures, 2.8245 ns at fs_cold,
where before both ports carried the same loads and gave the same figure. ``periphery`` at tt gave a window
of 0.564 ns against 0.580 ns and a T to TB skew of 0.387 ns against 0.371 ns. Its other figures did not
move.
