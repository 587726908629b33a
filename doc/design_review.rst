Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand
from the specification and the kit's model and Liberty files, and a second time by reading the plan and the
specification only. The table keeps each fault that was shown, what was changed, and the test or run that now
covers it. Rows marked "open" are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Inputs changing 0.6 ns before the edge at ss, 1.62 V, -40 C are still moving through the input latches
       and predecoders when the clock-gated stage opens, so an address step such as 7 to 8 pulses word 0.
     - critical
     - Inputs set up 1.5 ns before the edge, which covers latch and predecoder at the slowest corner. The clock
       enters at the predecoder NAND3.
     - ``critical`` at every corner and both supplies: every input changes exactly at the setup limit, the
       writes step through 3 to 4, 7 to 8 and 11 to 12, and the third pattern turns reads into writes with RE
       held high. Row ``unselected_word_lines`` holds the highest unselected word line.
   * - 2
     - The kit's skewed corners are the reverse of their names, so a write sized at sf fails at fs.
     - critical
     - fs is taken as the corner of the hardest write and the slowest read stack, sf as that of the strongest
       leakage against the weakest keeper.
     - ``cell_mismatch`` at fs_cold with 40 samples, run by hand; the locked mismatch row at ss_cold.
   * - 3
     - At the end of a write, the drivers release and the input latches reopen while the far write word line is
       still high, so the next data or address reaches the old word.
     - major
     - The replica write word line falls first, then the drivers release, then the latches open.
     - Row ``write_release`` in ``critical``, at every corner and both supplies.
   * - 4
     - With the starving devices merely switched off, RE falling after a read freezes T high, and the chain's
       nodes float in the leakage state.
     - major
     - A disabled bias drives VBN to VDD and VBP to VSS, so the chain follows RQ as plain CMOS.
     - ``bias_wake`` starts from the frozen state at every corner.
   * - 5
     - DLY with binary-weighted legs only: code 00 has no leg and T sticks.
     - major
     - An always-on base leg; 00 gives the longest window and the default 01 the next.
     - Open: the sweep of ``read_access`` over the four codes is not yet a make target.
   * - 6
     - CPU time of a 96-cycle whole-macro transient could pass the 30 minutes of one run.
     - critical
     - Measured before planning CI; the critical bench keeps real cells only in the critical row and column.
     - The CI time table in :doc:`timing`.
   * - 7
     - Decoder and latch budgets were too small for ss, 1.62 V.
     - major
     - Re-budgeted: decoder 1.2 ns, latch 0.6 ns, schematic path 2.8 ns, reserve 0.7 ns.
     - ``read_access`` prints every stage, held by the ``stage_*`` rows and a goal on their sum.
   * - 8
     - Reading the discharging value twice in a row dips Q, and a first-crossing measure reports the dip.
     - minor
     - Q is valid from the access time to the next rising edge; the access time is Q's last crossing.
     - ``read_access`` reads each value twice in a row.
   * - 9
     - Clock stopped high after a read: a bias held on by the latched read enable draws current with RE low.
     - minor
     - The bias is enabled by the RE pin, or by the latched read enable only while T is low (row 10).
     - Open: the clock-stopped-high leakage case is not yet run.
   * - 10
     - RE falls 0.3 ns after the edge of the last read of a burst. With the bias enabled by the pin alone, the
       chain becomes plain CMOS during that read, T rises early, and the keeper fights the selected stack.
     - critical
     - The bias is enabled by RE, or by the latched read enable while T is still low.
     - ``critical`` at every corner: RE falls 0.3 ns after the last read of each burst.
   * - 11
     - Inputs changing 0.3 ns after the edge pass the input latches, which close only after the clock has gone
       through the open-signal gate and its driver, so a write also lands in the next word.
     - critical
     - The open signal falls in one strong stage from CLK, and the latch inputs are delayed to match the
       closing path within the setup time.
     - ``critical`` changes A, D and WE 0.3 ns after every edge at every corner; row ``input_hold`` on the
       input latches alone.
   * - 12
     - A resistor-set bias current at low resistance and slow transistors shortens the forced-off window below
       the local bit line's discharge.
     - major
     - The bias current is set by transistors only, so no resistor corner moves it.
     - Open: the crossing runs at ss and fs, -40 C with low resistance are not yet made.
   * - 13
     - The access-time row could pass on the schematic column although its limit is for the extracted one.
     - major
     - The access-time and model rows use the extracted column; until it is drawn both stay open.
     - ``access_time`` stays in ``signoff/pending`` with its schematic figure.
   * - 14
     - Leakage depends on the stored data, and a bench that leaves the contents unset can pass at 18.5 uA and
       draw 21 uA with other data.
     - major
     - The leakage bench measures the array at all zeros and at all ones and reports the larger.
     - ``leakage`` prints both and judges the larger.
