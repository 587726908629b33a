Input latches pass a change 0.3 ns after the edge
=================================================

The first synthesized curkey_ctrl fed the pins straight into the kit latches (sky130_fd_sc_hd dlxtp and dlrtp). The ctrl_hold bench (benches/ctrl_hold.sp) at ss_cold, with OPEN falling 0.23 ns after CLK, gave hold_errors = 44 and a disturbance of 100 % of VDD. Every latched output followed the pins when they changed again 0.3 ns after the edge, so the decoder and write drivers would see the next cycle's address and data mid-cycle.

Cause. The latch closes only after its own two gate inverters have turned OPEN around, while the new data needs only one inverter to reach the clocked stage. With OPEN already 0.23 ns late, the pin change arrives before the latch is shut. The same netlist held when the bench's OPEN driver was made strong enough to fall 0.11 ns after CLK, so the hazard is set by how late OPEN falls.

Fix. Each latch input now goes through a kit delay cell (sky130_fd_sc_hd dlygate4sd3_1), instantiated in the RTL with keep so that synthesis leaves it in place. The same bench at ss_cold then gave hold_errors = 0 and setup_ns = 1.00 against 1.2 ns. With the OPEN driver in the bench weakened so that OPEN fell 0.39 ns after CLK the latches still held, and at 0.46 ns they failed again, so OPEN must fall within about 0.4 ns of CLK at ss_cold. The shorter dlygate4sd1_1 held only up to 0.33 ns.
