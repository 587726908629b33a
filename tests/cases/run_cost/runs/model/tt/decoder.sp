* run cost test: a block deck of a command bench
.include ../../critical/a_slow/cells.spice
xpair a b vdd 0 pair
.end
