Logic bench misses a read enable left out of the reset
======================================================

The first cut of the bench around the model (benches/logic/curkey_tb.sv) asserted RST_N after the last read
of a burst, in a cycle that was a write. We planted tests/faults/ctrl_read_enable_reset.patch, which drops
REL from the reset branch of curkey_ctrl, in a scratch copy and ran both Icarus benches by hand. The reset
test of curkey_ctrl alone gave 354 unknown outputs and 354 failures, but the bench around the model gave
failures = 0, so a reset that never cleared REL looked correct from the pins.

Cause. The read before the reset changed its pins 0.3 ns after the edge, and RE went to the level of the
next cycle, which was 0. The latches reopened on that level, so REL was already 0 when RST_N fell and simply
held it. No read happened during the reset and Q stayed still.

Fix. The reset now starts in the middle of a read burst. The first cycle in reset is a read, so RE is high
while the latches are open before RST_N falls, and the late change of the read before it puts WE high as
well. With the planted fault the bench then gave failures = 94, of which 14 are moves of Q during the reset.
The clean tree still gives failures = 0.
