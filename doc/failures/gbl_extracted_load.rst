Global bit line stage over budget on the extracted column
=========================================================

The first extracted column carried 10.4 fF on GBL and 10.0 fF on each local bit
line, against estimates of 6 fF and 4 fF. GBL ran on met2 for the 38 um of
segment 1 between the VDD and WBLB lines, and coupled about 2 fF to each of
them and 2 fF to VSS. On ``read_access`` the global bit line stage took 0.391 ns
at ss_cold, -40 C, against its budget of 0.35 ns, while the schematic reference
took 0.27 ns. The access time was 1.47 ns, far inside 3.5 ns, so only the stage
row failed.

The LBL to GBL edge is slow because the NAND2 pulls GBL up through
high-threshold PMOS at 1.62 V and -40 C, and the extra line load showed up there
first. We did two things in one step:

- GBL leaves the strip on met3 and runs down segment 1 over the bit cells, which
  cut its extracted load to 8.6 fF.
- The NAND2 pull-ups went from 0.84 um to 1.0 um. Standard-threshold pull-ups
  were not taken. At about 0.2 uA/um at ff_hot, their 32 um over the macro
  would add some 6 uA, more than the stretch leakage goal of 5 uA leaves room
  for (an estimate, not a run).

The same bench then gave 0.318 ns at ss_cold, -40 C, and an access time of
1.37 ns. Only the combined change was simulated. Both runs were
``signoff sim signoff/curkey.toml read_access --corner tt,ss_cold`` on the
extracted column, with every other block on its schematic.
