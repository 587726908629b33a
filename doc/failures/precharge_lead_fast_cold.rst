Precharge released only tens of picoseconds before the word lines
==================================================================

On the periphery bench the precharge of port A went off 52 ps before the first read word line rose at ff_hot,
and port B's 48 ps. At ff taken to -40 C the leads were 41 and 37 ps. The rows only asked that the lead be
positive, at the corner temperatures, so they passed, but a few tens of picoseconds is no margin for the wire
of the array or for mismatch.

Cause. PREB was decoded from RCLK itself: the clock-qualified read enable went through its big driver into
the ten predecoder NAND3s and, on the same node, into the NOR that makes PREBN. The word line is then only
two gates further from RCLK than PREB is (predecoder and word line driver against NOR and PREB driver), and
at a fast, cold corner the difference between those two paths shrinks to about 40 ps.

Fix. RCLKB now drives a small inverter whose output, RCLK_EARLY, feeds the precharge NOR. A second small
inverter follows it and drives the old RCLK driver, so the decoders see RCLK two gate delays after PREB has
started to rise. The same is done on port B (RCLK_EARLY_B). The ports of curkey_precharge_gen did not change.
PREB still falls only after the replica word line RQ has fallen, and RQ comes from the delayed RCLK like the
word lines, so the lag at the end of the cycle hardly moves. Both lead rows now ask for 0.1 ns at every
corner and at -40 C and 125 C.

The delay inverter was first sized at 1 um PMOS and 0.42 um NMOS. ``signoff sim signoff/curkey.toml periphery``
(schematic) then gave a lead of 0.163 ns (port B 0.159 ns) at ff_hot and -40 C, but the clock to read word
line time at ss_cold and -40 C went from 0.620 to 0.832 ns, more delay than the lead needs. At 1.5 um and
0.64 um the same bench gave 0.142 ns (0.138 ns) at ff_hot and -40 C and 0.779 ns at ss_cold and -40 C, and
that sizing was kept. The figures at every corner are in the table below, from ``signoff sim
signoff/curkey.toml periphery --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --at temp=-40,125 -j 2`` on commit
b83b783 (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Lead, port A (ns)
     - Lead, port B (ns)
     - Lag, port A (ns)
     - Lag, port B (ns)
     - Clock to read word line, port A (ns)
   * - tt
     - -40 C
     - 0.184
     - 0.180
     - 0.300
     - 0.298
     - 0.495
   * - tt
     - 125 C
     - 0.217
     - 0.214
     - 0.331
     - 0.329
     - 0.535
   * - ss_cold
     - -40 C
     - 0.303
     - 0.297
     - 0.448
     - 0.445
     - 0.779
   * - ss_cold
     - 125 C
     - 0.317
     - 0.312
     - 0.449
     - 0.446
     - 0.749
   * - ff_hot
     - -40 C
     - 0.142
     - 0.138
     - 0.289
     - 0.287
     - 0.393
   * - ff_hot
     - 125 C
     - 0.167
     - 0.163
     - 0.303
     - 0.302
     - 0.444
   * - sf_hot
     - -40 C
     - 0.251
     - 0.244
     - 0.408
     - 0.405
     - 0.696
   * - sf_hot
     - 125 C
     - 0.256
     - 0.251
     - 0.396
     - 0.394
     - 0.646
   * - fs_cold
     - -40 C
     - 0.239
     - 0.235
     - 0.352
     - 0.349
     - 0.600
   * - fs_cold
     - 125 C
     - 0.278
     - 0.274
     - 0.388
     - 0.386
     - 0.645

The lead is least at ff_hot taken to -40 C, 0.142 ns (port B 0.138 ns). The lag, PREB falling after the last
read word line has fallen, is within 2 ps of its value before the change at ff_hot and -40 C (0.288 ns).
On the extracted column ``read_access`` gave a clock to far read word line time of at most 0.778 ns (port B
0.765 ns) at ss_cold and -40 C, against 0.617 ns before and a budget of 1.2 ns, and an access time of at
most 1.471 ns (1.411 ns) against 3.5 ns.
