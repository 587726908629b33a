Model took every parameter as the decoder delay
===============================================

The first model read its parameter file with a case statement on the name. In a short Icarus run with a full
file, t_decoder_ps came out as the value of the last line (3e-4 ps), every other value kept its typical
default, and an unknown name went through without complaint. In other runs of the same model vvp printed
"%cmp/u operand width mismatch" errors.

Cause. Icarus Verilog 13 compares a string against the items of a case statement wrongly, so the first item
matched every name.

Fix. The names go through an if chain with string equality. The model also refuses a file that gives a name
twice or leaves one out. tests/test_model.py writes a file with the bench's own writer, runs the model on it,
and checks the values that the model prints, and a garbled line must stop the run.
