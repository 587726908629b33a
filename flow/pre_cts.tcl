# Leave OPEN without a clock tree

# In the macro the precharge generator's NOR drives OPEN straight onto the latch
# gates and their inverter, and the SDC gives OPEN that driver. A tree would add
# buffers that the macro does not have and close the latches late.
set_cts_config -skip_nets [get_nets OPEN]
