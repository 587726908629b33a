Timing and run time
===================

Access-time budget
------------------

The read path is the clock to the far-end read word line, the word line to the local bit line at half supply,
the NAND2 to the global bit line, and the latch to Q. The forced-off window runs beside it, from the replica
word line RQ to T at the far column, and must outlast the local bit line's discharge. The table holds the plan's
budget and the schematic figures of ``read_access_schematic`` at the locked corners, each the worse of -40 C
and 125 C. Every figure below is from the schematic netlists with estimated wire loads, none from a layout.

STAGE_TABLE

A read of a stored 1 at tt (``make bench-read_access_schematic plots``) is shown below. The local bit line
falls and the global bit line switches well before T rises, so the selected stack never meets the keeper.

.. image:: read_access_tt.png

Run time
--------

Before the benches were planned, the whole-macro and critical benches were run with their pin drive cut to
a few cycles (``make timing`` does the four-cycle case), one ngspice thread each, on this 8-core machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Peak memory
   PROBE_ROWS

The set-up before the first time step is about half a minute, far below the plan's worry, because the
combined model library is used and only the needed nodes are saved. A cycle of the whole macro costs about
7.5 s at tt.

CI_TABLE
