# Mark the hold delay cells and the latch gate inverter right after synthesis

# remove_buffers in floorplan and global placement deletes every cell that copies
# its input unless it is dont-touch, and Yosys's keep does not set that mark.
set delay_cells [get_cells -filter "ref_name == sky130_fd_sc_hd__dlymetal6s2s_1" *]
if {[llength $delay_cells] != 27} {
    error "curkey_ctrl: [llength $delay_cells] delay cells after synthesis, 27 expected"
}
set_dont_touch $delay_cells
puts "curkey_ctrl: dont-touch on [llength $delay_cells] delay cells"

# CTS clones a clock inverter next to each sink and the resizer may resize it.
# The macro has one inverter on OPEN, so it is kept as drawn.
set gate_inverter [get_cells open_invert]
if {[llength $gate_inverter] != 1 || [get_property $gate_inverter ref_name] != "sky130_fd_sc_hd__clkinv_4"} {
    error "curkey_ctrl: no clkinv_4 open_invert after synthesis"
}
set_dont_touch $gate_inverter
