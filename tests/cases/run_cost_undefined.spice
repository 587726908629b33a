* run cost test: an instance of a subcircuit that nothing defines
.include run_cost_cells.spice
xbuffer0 a b vdd 0 buffer
xmissing b c vdd 0 nokit_inverter
.end
