Solver settings that moved the critical view's edges
====================================================

To bring the critical view near 90 run-minutes we tried ngspice's integration and Newton settings one at a
time on the deck of ``signoff sim signoff/curkey.toml critical`` at ss_cold and 1.62 V (commit d9455f3),
against a run at the defaults. Loosening the truncation error test (``reltol=2e-3``, ``trtol=14``,
``chgtol=1e-12``, ``xmu=0.45``) took 14 to 30 % fewer Newton iterations in the first 200 ns, but moved the
outputs, word lines and write bit lines by 77 to 333 ps. ``bypass=1`` cut the analysis time by 28 % with
the same iterations and the same errors and checked bits, yet moved the fall of WWL12 in one write by 27 ps
and the write bit line that follows it by 41 ps.

Cause. The falling word lines come about 1.1 ns after the clock's fall, when ngspice's step has grown
back towards its 250 ps limit. Against a run at ``reltol=1e-4`` and a 50 ps step, the default run has them
up to 67 ps late, and where in that range an edge falls depends on the exact sequence of steps. Any
setting that changes the steps therefore moves some of these edges by up to about 40 ps, even one such as
``abstol=1e-10`` that changes the iterations by 0.3 %.

Fix. None of the settings is kept, and benches/critical.sp runs at the defaults. Against the converged run,
``bypass=1`` left every kind of edge as far off as the defaults do, to 1 ps, so it is the setting to keep
if the rule is ever judged against a converged run rather than the default one. The table is under "Run
time" in :doc:`../timing`.

A window of breakpoints every 50 ps over the falling word lines brought the default run closer to the
converged one, but cost 36 to 45 % more iterations than bypass saves, and bypass still moved a write bit
line by 11 ps at ss_cold, so that was not kept either.
