Small configurations beside the macro's on two cores
====================================================

``.ci/run`` capped ``signoff run`` on signoff/curkey.toml at the cores and the memory, but started every
other configuration beside it with two more simulations of its own. On two cores that put four simulations on
two cores while signoff/column.toml ran, and the model bench's own decks added up to two more, so a two-core
timing of CI measured the sharing rather than the work.

Cause. signoff fixes its count of simulations when it starts, so a configuration started beside it cannot
take its slots from that count. Splitting the count instead would have held signoff/curkey.toml one slot short
for the whole of its run.

Fix. ``.ci/run`` now runs every configuration in turn with the same count, signoff/curkey.toml first. On two
slots signoff/column.toml needs about two minutes after it (204 s alone with one simulation at a time), which
is less than the slot that a split would have cost, and it prints each configuration's wall time and the
total.
