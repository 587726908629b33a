Keeper turn-on pulled down a line that must stay high
=====================================================

The first keeper of curkey_lbl was W 0.42 um, L 0.5 um. When T rose on a line
that had to stay high, the keeper gate P fell from VDD to 0 and the channel
charge of that long gate was drawn partly from the local bit line. The line
dipped by about 40 mV at that moment, on top of the charge shared with the
selected stack, and the lbl bench at tt reported hold_drop_mv = 64.4. The
droop budget allows 40 mV for the keeper-held loss.

We cut the keeper to L 0.15 um at the same width, which gives a third of the
gate area. The keeper is still far weaker than one read stack, so a selected
stack wins even with the keeper on from the start. The same bench then gave
hold_drop_mv = 31.4 at tt.

The run that showed it was ``signoff sim signoff/curkey.toml lbl --corner tt``
on the schematic.
