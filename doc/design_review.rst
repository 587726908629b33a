Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand
from the specification and the kit's model and Liberty files, and a second time by reading the plan and the
specification only, and a third time for the second read port and the march self-test by reading the plan,
the earlier findings and the built design, and a fourth time for CI time and the drawn macro together with
a review of the built two-port periphery (the last section). The table keeps each fault that was shown, what
was changed, and the test or run that now covers it. Rows marked "open" are listed in ``signoff/pending``.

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
     - ``cell_mismatch`` at fs_cold with 40 samples, run by hand (no failure, schematic); the locked mismatch
       row at ss_cold. ``make crossings`` writes and reads with 40 samples at fs and at ss, both at 125 C, with
       no failure.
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
     - ``bias_wake`` starts from the frozen state at every corner; ``leakage`` starts the chain's stages at
       half supply.
   * - 5
     - DLY with binary-weighted legs only: code 00 has no leg and T sticks.
     - major
     - An always-on base leg; 00 gives the longest window and the default 01 the next.
     - ``make delay-sweep`` runs ``read_access`` on the extracted column at the four codes at tt and ss_cold
       (-40 C) and at fs_cold taken to 125 C; the figures are in "Timing and run time".
   * - 6
     - CPU time of a 96-cycle whole-macro transient could pass the 30 minutes of one run.
     - critical
     - Measured before planning CI; the critical bench keeps real cells only in the critical row and column.
     - The CI time table in :doc:`timing`.
   * - 7
     - Decoder and latch budgets were too small for ss, 1.62 V.
     - major
     - Re-budgeted: decoder 1.2 ns, latch 0.6 ns, schematic path 2.8 ns, reserve 0.7 ns.
     - ``read_access`` prints every stage on the extracted column at every corner and both temperature ends,
       held by the ``stage_*`` rows and a goal on their sum.
   * - 8
     - Reading the discharging value twice in a row dips Q, and a first-crossing measure reports the dip.
     - minor
     - Q is valid from the access time to the next rising edge; the access time is Q's last crossing.
     - ``read_access`` reads each value twice in a row, and its rows ``output_hold`` and ``output_hold_b``
       take the dip as the end of the output's hold.
   * - 9
     - Clock stopped high after a read: a bias held on by the latched read enable draws current with RE low.
     - minor
     - The bias is enabled by the RE pin, or by the latched read enable only while T is low (row 10).
     - ``make crossings`` stops the clock high after a read at ff, 1.98 V, 125 C: 2.03 uA, and the read
       returns its data. In CI the model bench takes each port's bias, on its own supply, at the worst of
       the clock stopped low, stopped high after a read and stopped high after a write with RE and REB high,
       and its row ``model_leakage`` at ff_hot catches the planted fault ``bias_enable_latched``, whose bias
       follows the latched read enable (186.8 uA against 4.48 uA without it, in hand runs of the model bench
       at ff_hot, schematic blocks and extracted column).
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
     - The open signal falls in one strong stage from CLK, and each latch input passes a kit delay cell, so
       the latches hold with the open signal falling up to 0.28 ns after CLK at ss_cold and fs_cold and still
       settle within 0.71 ns of the input. (The first cut, with dlygate4sd3 and dlxtp latches, held to 0.39 ns
       and settled within 1.0 ns. It was changed to meet setup in the slow Liberty view, see the failure note
       "Routed input latches miss setup and hold at the slow corner".)
     - ``critical`` changes A, D and WE 0.3 ns after every edge at every corner; rows ``input_hold``,
       ``input_setup`` and ``open_close``.
   * - 12
     - A resistor-set bias current at low resistance and slow transistors shortens the forced-off window below
       the local bit line's discharge.
     - major
     - The bias current is set by transistors only, so no resistor corner moves it.
     - No kit resistor or capacitor is in the bias or the column, so the res corners have nothing to move;
       the crossings document says so. The window is held at every corner by ``keeper_window``.
   * - 13
     - The access-time row could pass on the schematic column although its limit is for the extracted one.
     - major
     - The column is drawn and listed with its layout, so every bench that reaches it simulates the
       extraction. The schematic column survives only as a reference under another name (row 17).
     - ``access_time`` on ``read_access`` at every corner and both temperature ends, extracted column.
   * - 14
     - Leakage depends on the stored data, and a bench that leaves the contents unset can pass at 18.5 uA and
       draw 21 uA with other data.
     - major
     - The leakage bench measures the array at all zeros and at all ones and reports the larger.
     - ``leakage`` prints both and judges the larger.
   * - 15
     - Every PMOS of the first cut was the kit's standard device at minimum length, which leaks about
       0.2 uA/um at ff, 1.98 V, 125 C, so the macro drew 67 uA with the clock stopped (found by the leakage
       bench, not by the review).
     - major
     - The cells and the periphery use the high-threshold PMOS, as the kit's standard cells do.
     - ``leakage``.

Review of the drawn column, the model and the logic flow
--------------------------------------------------------

Before the column was drawn, the plan's new sections and the first cut as built were read once more, by
reading only, for faults in the drawn column, the model and the logic flow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The model at tt through d_cosim's default interface: 1 ns of output delay, a DAC high level of 1.0 V with
       1 ns edges and ADC thresholds of 0.1 and 0.9 V put a model Q due 0.8 ns after the edge near 2.7 ns, and
       every stored 1 reads as 0.
     - major
     - Every interface element gets explicit values: d_cosim delay 1 ps, ADC threshold at half supply, DAC high
       level at the supply with a stated edge.
     - ``tests/test_cosim_interface.py`` runs a stub of known 500 ps clock-to-output delay through the
       interface models that the model bench uses (measure/model.py) at 1.62, 1.8 and 1.98 V, and must
       measure 507 ps within 3 ps: 1 ps in the ADC bridge, 1 ps in d_cosim and half of the DAC bridge's
       10 ps edge. The model bench's row ``model_agreement`` at tt.
   * - 17
     - Once the column is listed with its layout, signoff simulates the extraction in every deck that names
       curkey_column, so a schematic access bench silently compares the extracted column with itself and costs
       ten runs of CI for nothing.
     - major
     - The schematic access bench left CI. Its stage, window, keeper and data rows moved onto ``read_access``.
       The schematic reference is ``make reference``, which builds a copy of the column with its wire
       estimates under the name curkey_column_reference.
     - ``read_access`` at every corner and both temperature ends on the extracted column, and the reference
       table beside it in :doc:`timing`.
   * - 18
     - The leakage bench set the all-zeros contents with ``.ic`` on cell nodes. The flat extracted column
       renames them, ngspice warns of an initial condition on a missing node, and the run is void, so the met
       leakage row fails on the landing that draws the column.
     - major
     - The contents are written through the pins before the clock stops, so one deck serves the schematic
       and the extracted column.
     - ``leakage`` on the extracted column, both contents.
   * - 19
     - Global placement in the stock flow removes every buffer not marked dont-touch, so the 22 delay cells
       ahead of the input latches vanish and the flow times a netlist that is not the block.
     - major
     - The flow script sets dont-touch on the delay instances after synthesis and fails unless the routed
       netlist holds them all (22 with one read port, 27 with two).
     - ``flow``: flow/dont_touch.tcl marks the 27 delay cells (and the inverter of OPEN) dont-touch right
       after synthesis, and benches/flow.py fails unless the routed netlist still holds all 27. In a scratch
       copy without the hook, made with one read port, the flow removed all 22 and the bench exited with an
       error.
   * - 20
     - The march self-test at the slow corner sets the next cycle's enables at the falling edge of CLK, so RE
       and REB would rise about 3 ns before most of its reads, against the 5 ns wake-up that the pins
       require and a measured wake-up of 2.87 ns at fs_cold. The model has no wake-up term and the
       transistor march runs at tt, so nothing would see it.
     - major
     - The self-test raises RE and REB at BIST_START, a full cycle before its first operation, and holds both
       until after its last read. WE's priority makes its write cycles writes.
     - ``logic_bench``: curkey_bist raises RE and REB at the falling edge where it sees BIST_START and holds
       both until after its last read. The bench counts a fall of either enable between the first and the
       last read of any march, with or without a fault, in bist_failures, which row bist_fault_free holds at
       0. The march on the transistors at tt (``make march``, "March self-test") passed with the collar
       driving the enables. The wake-up of the biases at the slow corners is judged by ``bias_wake``.
   * - 21
     - Port B reading 15 minus port A's address always reads the other segment, so a line that must stay
       high beside the other port's falling line in the same segment never occurs in ``critical``, ``macro``
       or ``read_access``. With bits_checked summing both ports, port B alone would meet the locked coverage
       rows even if port A's comparison were lost.
     - major
     - Port B reads port A's address with its lowest bit inverted, so both ports read one segment and, in
       the checkerboard and its inverse, unlike data. ``read_access`` reads same-segment pairs (0 and 1, 15
       and 14, both ways). errors and bits_checked stay port A's, and errors_b and bits_checked_b have rows of
       their own.
     - ``critical`` at every corner and both supplies and ``macro`` at tt, rows ``function_corners_b``,
       ``function_corners_coverage_b``, ``function_typical_b`` and ``function_typical_coverage_b``;
       ``read_access`` at every corner and both temperature ends with port B's rows; the ``coupling`` row of
       the drawn column at every corner.
   * - 22
     - The built design with the clock stopped high after a write cycle with RE high (legal, since WE wins).
       The bias was enabled by RE + REL and not T; a write never raises T, so with RE low and the latches
       closed the bias and chain stayed on, 92 uA at ff_hot against the 20 uA limit, and twice that with two
       ports.
     - critical
     - The enable is RE + REL and not WEL and not T (REB + RELB and not WEL and not T_B for port B): one
       PMOS in parallel and one NMOS in series on the complement of WEL in curkey_delay_bias, so a write
       cycle never holds the bias.
     - Row ``bias_after_write`` on ``bias_wake`` at ff_hot (the bias alone in that state, at most 0.1 uA),
       and the hand run ``make leakage-after-write`` on the whole macro at ff_hot, recorded in
       :doc:`crossings`.
   * - 23
     - CI time. The last single-port CI took 35 minutes against the aim of 30; port B adds about 1,400
       devices to the macro and about 40 % to the critical view, and the macro run started only after the
       first critical runs ended, so CI would grow to 45 or 50 minutes with no estimate.
     - major
     - A 4-cycle probe of the two-port macro and critical view was timed before the benches were run;
       read_access runs its port pairs as one sequence; the locked rows list the function rows first, so
       the longest runs start first; a time over the aim is written down.
     - The probe and the measured CI time in :doc:`timing`.

Review of CI time, the drawn macro and the built periphery
----------------------------------------------------------

The plan's sections on CI time, the march self-test and the drawn macro were read a fourth time, with the
earlier findings and the built two-port design, by reading only. That reading found four major faults (24
to 27) and none in the march self-test. A second reader went through the built periphery of port B (read
decoder, precharge generator, bias enable, second chain and bias, the macro's wiring of both ports and the
input latches) as netlists and run logs, with one short simulation at ff, 1.98 V, -40 C. Nothing critical or
major was found there, and the four minor points are 28 to 31.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The planted fault ``bias_enable_latched`` patches the delay bias's schematic only. Once the bias is
       drawn and listed with its layout, every bench that reaches it simulates the extraction of the
       unpatched drawing (or LVS fails in the fault's copy), so the fault moves no figure of the model and
       the faults check fails the change that draws the bias.
     - major
     - A planted fault in a drawn leaf cell patches its schematic and its layout script together and is built
       by the netlist and layout targets, so LVS matches and the extraction carries the fault.
     - Not yet covered. The bias is still a schematic, so the fault works as it stands. The work that draws
       the periphery covers it, with signoff's faults check on that change.
   * - 25
     - The global bit line stage was 0.337 ns against its 0.35 ns row at ss_cold, -40 C, and each femtofarad
       on the global bit line costs about 14 ps there (fitted from the reference and extracted stages of
       both ports). A drawn latch's input wiring, or a write driver between the column and the latches, adds
       at least 1 fF, and the critical view joins the global bit line straight to the latch, so it would not
       see that load.
     - major
     - The NAND2's pull-ups are widened from 1 to 2 um, so the stage keeps 20 % of its budget (at most
       0.28 ns) at every corner and both temperature ends. The drawn floorplan puts the output latches at
       the column's bottom edge and the write driver below them.
     - ``read_access`` at every corner and both temperature ends on the extracted column, rows
       ``stage_global_bit_line`` and ``stage_global_bit_line_b``, with ``droop`` and ``coupling`` run again
       on the drawn column.
   * - 26
     - CI time. 300 run-minutes at six simulations at a time already take 50 minutes with perfect packing,
       before the build, the column's configuration and the faults (about 7 minutes in the last CI), and
       every configuration of kind analog runs after signoff/curkey.toml in the CI loop.
     - major
     - The 50 minutes count everything. About 250 run-minutes remain for the rows of signoff/curkey.toml,
       and the other configurations run beside it within the same memory or are counted inside the 50
       minutes.
     - ``.ci/run`` in a clean clone, with the table of each bench's runs, time points, peak memory and time
       in :doc:`timing`. The first attempt took 55 minutes and the second, with a lighter critical view and
       eight simulations at a time, 46 minutes.
   * - 27
     - LVS of the assembled macro. The macro level holds four ideal capacitors (on LE, LE_B, WDRV and OPEN)
       and the array level 54 (word-line and strip lead-ins). signoff's LVS refuses ideal elements, and
       stripping them from the levels would leave the benches with neither an estimate nor an extraction on
       wires that run up to about 180 um in the drawn floorplan.
     - major
     - make writes the assembly's LVS netlist from the levels without their capacitors. The bench netlists
       keep a wire estimate on each net, set again from the assembly's extraction.
     - Not yet covered, because the macro is not drawn yet. The work that draws the periphery covers it with
       signoff on the macro's own configuration and a table of estimate against extraction for LE, LE_B,
       WDRV, OPEN and the data lines.
   * - 28
     - At ff, 1.98 V, -40 C, a point that no run covered, the precharge turned off only 41 ps (port A) and
       37 ps (port B) ahead of the read word line, and the selected stack fought the precharge device for
       about 20 ps.
     - minor
     - The precharge NOR takes the clock-qualified read enable from a new early node, and the decoders get
       it two inverters later, so the precharge turns off at least 0.1 ns ahead of every read word line of
       its port at every corner and both temperature ends.
     - The precharge rows of ``periphery`` for both ports at every corner and both temperature ends, and
       ``make crossings`` at ff, -40 C (run folder ff_cold).
   * - 29
     - A read enable that falls 0.3 ns after a read and rises 1.5 ns before the next gives the bias about
       2 ns to wake, so that read's forced-off window is 13 % short at fs_cold, though still about five
       times the local bit line stage. No bench drops RE between reads.
     - minor
     - The datasheet states that a read enable falling between two reads starts a new wake-up, so it must
       rise again 5 ns before the next read.
     - The RE pin and tWAKE in :doc:`datasheet`.
   * - 30
     - ``bias_wake`` loaded T and TB with 15 fF against 93 to 116 fF in the array, so its window was shorter
       than the real one (pessimistic).
     - minor
     - T and TB carry the loads of the drawn pitch.
     - ``bias_wake`` at every corner.
   * - 31
     - ``periphery`` loaded T with gates of L = 0.5 um where the keepers' devices are 0.3 um long, so its
       window figures ran slightly long. No row judges them.
     - minor
     - L = 0.3 um, as in the model bench.
     - ``periphery``.
