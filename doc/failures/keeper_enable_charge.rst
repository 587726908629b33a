Keeper bench counted coupling on a held T as drive energy
=========================================================

The first cut of the keeper bench took the energy of T and TB as the positive
part of the current into each node, integrated over the read cycle. On a
conventional keeper, whose T is held high and TB held low, that gave 2.5 fJ a
cycle at tt, although nothing drives those nodes. The current there is only
coupling from the keeper's own nodes, in and out again, and clipping it at zero
kept the inflow. On the forced keeper the same error added about 1.3 fJ to the
charge of the gates.

The measure now integrates the signed current into each node while its source
is rising or high, which is the charge that a CMOS driver takes from its supply
and the part it takes back. A held-high T then nets to zero, and a held-low TB
is never counted. The conventional keeper's T and TB energy became 0.0 fJ and
the forced keeper's 5.1 fJ at tt, against 6.4 fJ before.

Both sets of figures are from ``make keeper-compare`` on the schematic line at
tt.
