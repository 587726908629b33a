Delay-chain bias wakes too slowly at cold
=========================================

The bias_wake bench (benches/bias_wake.sp) at ss_cold on the schematic gave no offset at which the first window came within 5% of the settled one. The error was still 16% with the read edge 6 ns after RE rose, so t_wake_ns reads 1000 there, against 2.4 ns at tt.

Cause. Enabling the bias slews VBN from VDD and VBP from VSS to their working points through the two diodes alone. At -40 C and 1.62 V the bottom NMOS diode runs close to weak inversion, so the last tens of millivolts settle over several nanoseconds while the window is sensitive to exactly that part. Shortening the starving devices from L = 1.0 to 0.5 um and doubling the reference current roughly halved the wake time at tt but did not change the cold tail.

Fix, not yet made. Set the disabled levels of VBN and VBP, or pulse them for about 1 ns after enable, close to the enabled levels rather than at the rails, or drive them from low-impedance followers. Until then the row fails at the cold corners.
