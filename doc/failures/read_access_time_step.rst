Read access time read late with a long time step
================================================

To shorten ``read_access`` we raised its step limit from 20 ps. Each run below is one ``signoff sim`` of
``read_access`` at tt and -40 C on the extracted column, the same deck with only the limit changed (port A,
port B):

.. list-table::
   :header-rows: 1

   * - Step limit
     - Time points
     - Newton iterations
     - Access time (ns)
     - Decoder stage (ns)
     - Latch stage (ns)
   * - 10 ps
     - 14,250
     - 45,124
     - 0.8957, 0.8505
     - 0.3922, 0.3841
     - 0.1825, 0.1792
   * - 20 ps (before)
     - 7,267
     - 24,506
     - 0.8978, 0.8531
     - 0.3940, 0.3864
     - 0.1829, 0.1795
   * - 30 ps
     - 4,935
     - 17,965
     - 0.8996, 0.8566
     - 0.3948, 0.3880
     - 0.1838, 0.1795
   * - 40 ps
     - 3,834
     - 14,878
     - 0.9054, 0.8638
     - 0.3995, 0.3941
     - 0.1841, 0.1838
   * - 50 ps
     - 3,189
     - 13,296
     - 0.9089, 0.8617
     - 0.4008, 0.3891
     - 0.1867, 0.1850
   * - 100 ps
     - 2,030
     - 10,908
     - 0.9191, 0.8598
     - 0.3988, 0.3910
     - 0.1982, 0.1881

From 40 ps on, the access time came out 9 to 24 ps later than at 10 ps, more than the 10 ps by which a change
of the bench may move it, and not in proportion to the limit. The local and global bit line stages moved by
about 1 ps.

Cause. Between the edges of a cycle the circuit is quiet and ngspice takes the longest step allowed. After
each breakpoint of the pin drive its first step is a tenth of the step before, so a long limit starts the
clock edge, and the decoder and latch edges that follow it, on coarser steps, and their half-supply crossings
come out late.

Fix. The bench steps at most 30 ps, which kept both ports within 4 ps of the 10 ps run and takes 27 % fewer
iterations than 20 ps. At ss_cold and -40 C, where the access time is longest, 30 ps gave 1.4492 ns against
1.4506 ns at 20 ps (port B 1.3745 against 1.3752 ns), with every stage within 2 ps, in 224 s of analysis
against 323 s.
