Delay-chain bias wakes too slowly at cold
=========================================

The bias_wake bench (benches/bias_wake.sp) missed 5 ns at ss_cold and fs_cold. The first window was still 16% and 23% off the settled one with the read edge 6 ns after RE rose, so t_wake_ns read 1000 there, against 2.37 ns at tt.

Cause
-----

There were two causes. The first is the reference itself. Two NMOS diodes in series leave little overdrive at 1.62 V and -40 C, so every bias device runs near threshold. VBP was the slowest node, because it carried twice the gate area of VBN at two thirds of the current. In a scratch transient of one bias and chain at ss_cold, VBP was still 100 mV below its final value 3 ns after enable.

The second is the code selection in the chain. A transmission gate passed VBN to each selected leg gate, and near mid-rail at 1.62 V and cold both of its devices are at threshold. After a wake from VDD the leg gate lagged far behind VBN. In a scratch run with the first two changes listed below it sat at 0.963 V at 11 ns and 0.891 V at 41 ns against 0.820 V on VBN. This also made the settled window depend on how long the bias had been enabled.

Fix
---

The code switches now sit in the sources of the leg devices, and every leg gate is tied to VBN or VBP directly. The upper reference diode is a low-threshold NMOS, which keeps overdrive at cold while the bottom diode still tracks the NMOS corner. The PMOS starving devices and the PMOS diode are 0.25 um long at half the width, which cuts the gate area on VBP by about three even with every leg now on it. The base leg went from 3 to 2 units and the reference and mirror were scaled to two thirds, so the tt window and the bias current stay near their old values. The TB output NMOS went from 0.8 to 0.55 um so that TB falls with T.

Changes tried
-------------

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Result
   * - PMOS starving devices and PMOS diode at L = 0.25 um
     - scratch transient, tt, ss_cold, fs_cold
     - VBP within 20 mV 3 ns after enable at ss_cold, but windows grew to 0.59 ns at tt and 2.14 ns at fs_cold
   * - low-threshold upper diode alone
     - scratch transient, tt, ss_cold
     - window 0.43 ns at tt and 0.88 ns at ss_cold, VBP still 59 mV low 3 ns after enable at ss_cold
   * - both of the above
     - bias_wake, four corners
     - t_wake_ns 1.30 (tt), 4.10 (ss_cold), 2.51 (fs_cold), 1.40 (sf_hot), with a 3.5% error left at 6 ns at ss_cold from the leg gates
   * - source switches on the old reference
     - bias_wake, four corners
     - t_wake_ns 1.90 (tt), 1.99 (sf_hot), 1000 at ss_cold and fs_cold (9.1% and 17.4% at 5 ns)
   * - source switches with both earlier changes
     - bias_wake, four corners
     - t_wake_ns 1.16 (tt), 2.27 (ss_cold), 2.44 (fs_cold), 1.31 (sf_hot), but windows 0.42 ns at tt and 0.85 ns at fs_cold
   * - base leg of 2 units, bias scaled to two thirds, weaker TB output NMOS
     - bias_wake, all corners, and periphery at tt, ss_cold, ff_hot
     - final, below

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - t_wake_ns
     - bias_wake window_ns
     - periphery window_ns
   * - tt
     - 1.39
     - 0.482
     - 0.488
   * - ss_cold
     - 2.59
     - 1.306
     - 1.318
   * - fs_cold
     - 2.87
     - 1.174
     -
   * - ff_hot
     - 0.96
     - 0.316
     - 0.321
   * - sf_hot
     - 1.60
     - 0.560
     -

In the scratch transient the enabled bias and chain draw 48 uA at tt and 92 uA at ff_hot (45 uA and 99 uA before). Disabled, they draw 2.0 nA at tt and 1.56 uA at ff_hot, against 2.1 nA and 1.59 uA before.
