Leakage of the all-ones state moved with the time step
======================================================

To shorten the leakage bench we raised its step limit from 200 ps. Each run below is one ``signoff sim
signoff/curkey.toml leakage --corner ff_hot`` on the whole macro with the extracted column, with only the
step limit or the integration method changed:

.. list-table::
   :header-rows: 1

   * - Step limit and method
     - Time points
     - Newton iterations
     - Analysis (s)
     - All zeros (uA)
     - All ones (uA)
   * - 200 ps, trapezoidal (kept)
     - 3,753
     - 18,107
     - 559
     - 3.6747
     - 3.6160
   * - 500 ps, trapezoidal
     - 3,009
     - 15,882
     - 471
     - 3.6849
     - 3.7815
   * - 1 ns, trapezoidal
     - 2,806
     - 15,294
     - 472
     - 3.6779
     - 3.3509
   * - 1 ns, Gear
     - 3,717
     - 19,756
     - 610
     - 3.7690
     - 3.6209

The all-zeros figure stayed within 0.3 % with the trapezoidal rule, but the all-ones figure moved by +4.6 % and
-7.3 %, more than the 2 % by which a change of the bench may move a leakage, and not in step with the limit.

Cause. Once the macro is stopped the time step grows to the limit, and the trapezoidal rule rings on the
supply branch, as it did in the model bench's block decks (see "Block leakage of the model bench read
negative"). The average of a 10 ns window is then the small remainder of a current that alternates from one
time point to the next, and a longer step leaves fewer points to average. Gear does not ring, but it took
more points at the edges of the writes than the trapezoidal rule at 200 ps, and moved the all-zeros figure
by 2.6 %.

Fix. The bench keeps its 200 ps limit and the trapezoidal rule. Its stopped stretches and writes are
already the fewest that the leakage states need, so its run time is unchanged.
