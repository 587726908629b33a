Array supplies lost in a long subcircuit line
=============================================

The first two-port read_access run at tt (``signoff sim signoff/curkey.toml read_access --corner tt``,
extracted column) read every word as zero. Probes inside the array showed every local bit line, cell node
and keeper node near 0 V while PREB was low, and a deck with the critical array alone drew no current from
its supply.

Cause. With port B the ``.subckt curkey_array`` line holds 120 ports, about 730 characters once ngspice has
joined its continuation lines, and VDD and VSS stood last. A probe deck showed that ngspice replaces a port
named like a parameter of the deck (``vdd``) by that parameter's value when the port stands beyond about 700
characters of the line. The array's VDD became a net named ``{vdd}`` with nothing driving it. With 110
ports of short names the single-port array stayed under that length.

Fix. VDD and VSS are the first two ports of curkey_array, in the full array, the critical view and the
macro's instance. The same deck at tt then precharged every line, and no other subcircuit of the macro has a
line that long.
