Model bench stopped on port B's pins
====================================

Once the model had port B (REB, AB and QB), the model bench failed at every corner. The block runs went
through, and then the model run in d_cosim stopped with "mismatched XSPICE/co-simulator input counts: 26/31".
At tt the transistor read access run was cut off with it, so no row of the bench got a figure.

Cause. The bench still passed d_cosim port A's 26 inputs and 16 outputs, while the module now has 31 inputs
and 32 outputs. The parameter file also gave only port A's 14 values, and the model refuses a file that leaves
one out.

Fix. The bench passes the pins in the module's port order, REB and AB after DLY and QB after Q, and reads both
ports as read_access does. The decoder and column decks read both ports at once, port B on the other far word,
so that every port B value of the parameter file comes from the transistors. tests/test_model.py compares the
bench's pin lists with the port list of rtl/curkey_model.sv.
