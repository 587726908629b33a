CI out of memory with the two-port benches
==========================================

The first whole ``.ci/run`` of the two-port macro in a clean clone lost the whole-macro run and most of the
ten critical runs about a quarter of an hour in. The kernel log showed the out-of-memory killer ending one
ngspice run after another, each of them holding about 2.4 GB.

Cause. signoff ran eight simulations side by side, one per core. The two-port macro takes 4.0 GB and each
critical run 2.4 GB (the probe in :doc:`../timing`), so the macro and seven critical runs alone need about
21 GB of the machine's 24 GB, against 15 GB for the single-port design. A hand run of ``make read-mismatch``
with three read_access runs of 2.5 GB each was started beside that CI run and took the rest.

Fix. ``.ci/run`` now gives ``signoff run`` one simulation for every 3.5 GB of memory, at most one per core,
which is six on this machine. The worst mix that can then run at once, three whole-macro runs (macro,
read_power, leakage) and three critical runs, needs about 19 GB. Hand runs are made only when no CI run is
under way.
