Minimum-length PMOS leaked three times the macro's budget
=========================================================

The first whole-macro leakage run (``signoff sim signoff/curkey.toml leakage --corner ff_hot``, schematic)
gave 67.0 uA with the array at all zeros and 67.0 uA at all ones, against the 20 uA of the specification.
That the contents hardly mattered pointed away from the cells.

Cause. At ff, 1.98 V, 125 C the kit's standard PMOS at L = 0.15 um leaks 224 nA for each micron of width
when off, against 0.22 nA for the NMOS (a single-device operating point, run by hand). The word-line drivers
of the decoder hold about 190 um of off PMOS while every word line is low, and each cell's off pull-up adds
0.42 um. The kit's standard cells avoid this by using the high-threshold PMOS, which leaks 1.2 nA/um at the
same length and corner.

Fix. Every PMOS of the cells, the column, the decoder, the precharge generator, the write driver and the
output latch is the high-threshold device, as in the kit's standard cells. The same bench then gave 2.34 uA.
The delay chain and its bias keep the standard PMOS, because their window was set with it. Their starving
devices are at L = 0.25 um, and a run of one bias and chain alone drew 1.6 uA disabled at ff_hot, which is most
of what remains.
