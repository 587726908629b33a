* run cost test: a run deck
.include cells.spice
xbuffer a b vdd 0 buffer
.end
