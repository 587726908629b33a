Pin edges stepped over without breakpoints
==========================================

To cut the time points of the critical view we drove its pins from B sources instead of PWL sources, with
each 100 ps ramp replaced by a tanh edge of the same 80 ps rise from 10 to 90 % and the same centre, so that
no pin time moved. A B source sets no breakpoints. In the first 200 ns of the view at ss_cold and 1.62 V
(sixteen writes and three reads, commit d9455f3) the run took 1,357 accepted points and 14,247 Newton
iterations against 2,334 and 18,005 with the PWL drive, but the word lines crossed half supply up to 185 ps
away from the PWL run and the write bit lines up to 199 ps.

Cause. Without a breakpoint ngspice does not shorten its step ahead of a pin edge, so it reached an edge
with steps of up to 250 ps. The clock pin itself crossed half supply up to 47 ps early or late, and every
edge downstream of it moved with it. The breakpoints of the PWL drive, eight a cycle and shared by all pins,
are what place the first short step on each pin edge.

A slower PWL edge (200 ps instead of 100 ps, centres kept) saved only 4 % of the iterations and moved the
write bit lines by 90 ps, because the latches and the clock buffer see a different slope.

Fix. The pin drive stays as PWL sources with 100 ps edges.
