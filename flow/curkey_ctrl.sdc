# Input latches of the register file at 100 MHz
current_design curkey_ctrl

set period 10.0
set pin_setup 1.5
set pin_hold 0.3
set open_close_late 0.2
set ready_before_clock 0.3

# Clocks
# CLK never enters curkey_ctrl, so it is a virtual clock that the pins are timed
# against. OPEN rises no earlier than CLK falls and closes the latches when it
# falls after CLK rises. Its source latency spans the open_close row (0 to 0.2 ns
# after CLK), so setup sees the latches close early and hold sees them close late.
create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2}]]
create_clock -name OPEN -period $period -waveform [list [expr {$period / 2}] $period] [get_ports OPEN]
set_clock_latency -source -early 0.0 [get_clocks OPEN]
set_clock_latency -source -late $open_close_late [get_clocks OPEN]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks OPEN]
}

# Derates of 5 % on cells and nets, early and late, so that repair sees them
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Pins
# Every pin settles 1.5 ns before CLK rises (input delay 8.5 ns from the edge
# before) and holds 0.3 ns after it. Against OPEN that leaves at least 1.5 ns of
# setup to the closing edge and 0.1 ns of hold after it. RST_N is asserted at any
# time, but its release keeps to the same window, so that recovery and removal at
# the enable latches are timed.
set inputs [get_ports {A[*] D[*] WE RE AB[*] REB RST_N}]
set_input_delay -clock CLK -max [expr {$period - $pin_setup}] $inputs
set_input_delay -clock CLK -min $pin_hold $inputs

# Drivers
# OPEN comes from the precharge generator's NOR, whose 4 um CLK device pulls it
# down about as hard as an inv_4.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports OPEN]

# Latched outputs
# The predecoder NAND3s, the precharge generator and the write drivers must see
# settled outputs 0.3 ns before CLK rises, because the clock enters the decoder
# there. That leaves 1.2 ns of the pins' 1.5 ns to curkey_ctrl, as in the
# input_setup row of the ctrl_hold bench. The outputs must hold through the high
# phase, while word lines and write drivers are active, so until CLK falls.
set outputs [get_ports {AL[*] DL[*] WEL REL ABL[*] RELB}]
set_output_delay -clock CLK -max $ready_before_clock $outputs
set_output_delay -clock CLK -min [expr {-$period / 2}] $outputs

# Loads in pF
# Each address bit drives an inverter and four NAND3 gates of the decoder (2.6 um2
# of gate, about 22 fF) plus a short wire. Data bits run about 70 um along the foot
# of the columns to one write driver each. WEL, REL and RELB enter the precharge
# generator and the delay biases.
set_load 0.025 [get_ports {AL[*]}]
set_load 0.015 [get_ports {DL[*]}]
set_load 0.010 [get_ports {WEL REL RELB}]

# Port B's read decoder has only the read half of those gates (about 13 fF), but it
# sits beside port A's decoder, further from the latches. We keep AL's 25 fF on ABL
# as a bound until the floorplan gives the wire.
set_load 0.025 [get_ports {ABL[*]}]
