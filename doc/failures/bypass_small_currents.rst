Device bypass on the benches of small currents
==============================================

ngspice's device bypass (``.options bypass=1``) skips the evaluation of a device whose terminal voltages
have not moved since the last iteration, and cut the analysis time of the long benches by a fifth. We tried
it on every bench with a run of ``signoff sim`` at one corner against the same deck without it, one thread
each (blocks on their schematics but for the extracted column):

- read_access at ss_cold and ff_hot, both at -40 C: 20 % less time, every figure of both ports within 0.4 ps.
- read_power at tt: 20 % less time, 0.7274 against 0.7269 mW.
- macro at tt, with ``vntol=1e-4``: 22 % less time, the same errors and checked bits.
- leakage at ff_hot: 21 % less time, but the all-zeros leakage moved from 3.675 to 3.626 uA (1.3 %).
- bias_wake at fs_cold: the wake-up moved by 10 ps and the off bias's current after a write went from
  +0.000024 to -0.000198 uA.
- periphery (ff_hot, -40 C), ctrl_hold (sf_hot) and cell_mismatch (ss_cold): no time saved, and ctrl_hold's
  reset crossings were taken at other times.

Cause. A bypassed device keeps the current of its last evaluation. That error is far below the currents
of a read, but of the same order as a leakage current or the off current of the bias.

Fix. Bypass is set on read_access, read_power and macro only. The leakage, bias_wake and the block benches
run without it, and the leakage deck says why. The critical view runs without it too, for another reason
(see "Solver settings that moved the critical view's edges").
