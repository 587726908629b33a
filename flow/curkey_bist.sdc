# March self-test collar in front of the register file, at 100 MHz
current_design curkey_bist

set period 10.0
set pin_setup 1.5
set pin_hold 0.3
set access_time 3.5
set output_hold 0.1
set system_settle 2.5
set system_hold 0.3
set reset_hold 2.0

# Clock
# The collar launches and captures on the falling edge of CLK. The rising edge is
# the macro's, and the pins and Q and QB are timed against it.
create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks CLK]
}

# Derates of 5 % on cells and nets, early and late, so that repair sees them
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Read data
# Q and QB settle at most the access time after CLK rises and hold at least the
# output_hold row's 0.1 ns after the next rising edge.
set read_data [get_ports {Q[*] QB[*]}]
set_input_delay -clock CLK -max $access_time $read_data
set_input_delay -clock CLK -min $output_hold $read_data

# System pins in pass-through
# The path from the system's pins to the MACRO_ pins is combinational, so the
# system must settle earlier than the macro's own 1.5 ns. We ask for 2.5 ns before
# CLK rises, which leaves the multiplexer 1.0 ns. Its worst arc, WE through a
# mux2_4, takes about 0.64 ns in the slow view, so 2.0 ns was too little. The
# system holds for the pins' own 0.3 ns, so the multiplexer's least delay is all
# the hold margin and none of the hold is taken from the macro.
set system [get_ports {A[*] D[*] WE RE AB[*] REB}]
set_input_delay -clock CLK -max [expr {$period - $system_settle}] $system
set_input_delay -clock CLK -min $system_hold $system

# Controls sampled by the collar
# BIST_START and the release of RST_N go straight to the falling-edge flops, so
# the system must keep them away from the falling edge. Both settle 2.5 ns before
# it, as the other pins do before the rising edge. BIST_START holds 0.3 ns after it, as the other pins do after the rising
# edge. RST_N holds 2.0 ns, because the removal time of dfrtn_1 in the slow view
# is about 1.3 ns and the clock tree adds about 0.6 ns. Asserting RST_N is not timed.
set controls [get_ports {BIST_START RST_N}]
set_input_delay -clock CLK -clock_fall -max [expr {$period - $system_settle}] $controls
set_input_delay -clock CLK -clock_fall -min $system_hold [get_ports BIST_START]
set_input_delay -clock CLK -clock_fall -min $reset_hold [get_ports RST_N]

# Drivers
# The output latches' inverter (2.52 um PMOS, 1.26 um NMOS) is about an inv_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $system $controls]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $read_data

# Macro pins
# The MACRO_ outputs must reach the macro's pins 1.5 ns before CLK rises and hold
# 0.3 ns after it. BIST_DONE and BIST_FAIL are read by the system in the same
# window.
set outputs [get_ports {MACRO_A[*] MACRO_D[*] MACRO_WE MACRO_RE MACRO_AB[*] MACRO_REB BIST_DONE BIST_FAIL}]
set_output_delay -clock CLK -max $pin_setup $outputs
set_output_delay -clock CLK -min [expr {-$pin_hold}] $outputs

# Loads in pF
# Every macro pin enters one dlymetal6s2s_1 of curkey_ctrl (1.5 fF) over a short
# wire. MACRO_RE and MACRO_REB also reach the enable inverter of a delay bias
# (1.26 um of gate). BIST_DONE and BIST_FAIL go to system logic.
set_load 0.005 [get_ports {MACRO_A[*] MACRO_D[*] MACRO_WE MACRO_AB[*]}]
set_load 0.008 [get_ports {MACRO_RE MACRO_REB}]
set_load 0.010 [get_ports {BIST_DONE BIST_FAIL}]
