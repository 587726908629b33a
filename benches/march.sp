* Curkey march self-test on the transistors: curkey_bist in d_cosim around the whole two-port macro

* logic cells and the levels above the leaf cells
.include $ROOT/build/ctrl/curkey_ctrl.spice
.include $ROOT/spice/curkey_column.spice
.include $ROOT/spice/curkey_array.spice
.include $ROOT/spice/curkey_macro.spice

vvdd VDD 0 {vdd}

* clock, reset and start through the source resistances of the other benches
.param start=8n tstop=3240n
vdrive_clk drive_clk 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 4.9n 10n)
rdrive_clk drive_clk CLK 500
* RST_N falls at 1 ns rather than starting low, because the collar's asynchronous reset acts only on an
* edge in the digital simulation
vdrive_rst_n drive_rst_n 0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 2.95n 0 3.05n {vdd})
rdrive_rst_n drive_rst_n RST_N 1000
vstart start_level 0 pwl(0 0 {start-0.05n} 0 {start+0.05n} {vdd})
rstart start_level BIST_START 1000
vdrive_dly0 drive_dly0 0 {vdd}
rdrive_dly0 drive_dly0 DLY0 1000
rdrive_dly1 DLY1 0 1000

* The collar's pins reach the macro's through 1 kohm like every bench's pin drive. d_cosim's own
* delay and the bridges' delays and edges are set, since their defaults are 1 ns, 1.0 V and 0.1/0.9 V.
.model march_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model march_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model march_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/march/curkey_bist_march.vvp"] delay=1p)
aadc [clk rst_n bist_start q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qb15 qb14 qb13 qb12 qb11
+ qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0] [clk_digital rst_n_digital bist_start_digital q15_digital
+ q14_digital q13_digital q12_digital q11_digital q10_digital q9_digital q8_digital q7_digital q6_digital
+ q5_digital q4_digital q3_digital q2_digital q1_digital q0_digital qb15_digital qb14_digital qb13_digital
+ qb12_digital qb11_digital qb10_digital qb9_digital qb8_digital qb7_digital qb6_digital qb5_digital
+ qb4_digital qb3_digital qb2_digital qb1_digital qb0_digital] march_adc
acollar [clk_digital rst_n_digital bist_start_digital q15_digital q14_digital q13_digital q12_digital
+ q11_digital q10_digital q9_digital q8_digital q7_digital q6_digital q5_digital q4_digital q3_digital
+ q2_digital q1_digital q0_digital qb15_digital qb14_digital qb13_digital qb12_digital qb11_digital
+ qb10_digital qb9_digital qb8_digital qb7_digital qb6_digital qb5_digital qb4_digital qb3_digital
+ qb2_digital qb1_digital qb0_digital] [bist_done_digital bist_fail_digital macro_a3_digital
+ macro_a2_digital macro_a1_digital macro_a0_digital macro_d15_digital macro_d14_digital macro_d13_digital
+ macro_d12_digital macro_d11_digital macro_d10_digital macro_d9_digital macro_d8_digital macro_d7_digital
+ macro_d6_digital macro_d5_digital macro_d4_digital macro_d3_digital macro_d2_digital macro_d1_digital
+ macro_d0_digital macro_we_digital macro_re_digital macro_ab3_digital macro_ab2_digital macro_ab1_digital
+ macro_ab0_digital macro_reb_digital] march_cosim
adac [bist_done_digital bist_fail_digital macro_a3_digital macro_a2_digital macro_a1_digital
+ macro_a0_digital macro_d15_digital macro_d14_digital macro_d13_digital macro_d12_digital macro_d11_digital
+ macro_d10_digital macro_d9_digital macro_d8_digital macro_d7_digital macro_d6_digital macro_d5_digital
+ macro_d4_digital macro_d3_digital macro_d2_digital macro_d1_digital macro_d0_digital macro_we_digital
+ macro_re_digital macro_ab3_digital macro_ab2_digital macro_ab1_digital macro_ab0_digital
+ macro_reb_digital] [bist_done_drive bist_fail_drive macro_a3_drive macro_a2_drive macro_a1_drive
+ macro_a0_drive macro_d15_drive macro_d14_drive macro_d13_drive macro_d12_drive macro_d11_drive
+ macro_d10_drive macro_d9_drive macro_d8_drive macro_d7_drive macro_d6_drive macro_d5_drive macro_d4_drive
+ macro_d3_drive macro_d2_drive macro_d1_drive macro_d0_drive macro_we_drive macro_re_drive macro_ab3_drive
+ macro_ab2_drive macro_ab1_drive macro_ab0_drive macro_reb_drive] march_dac
rdone bist_done_drive BIST_DONE 1000
cdone BIST_DONE 0 20f
rfail bist_fail_drive BIST_FAIL 1000
cfail BIST_FAIL 0 20f
rmacro_a3 macro_a3_drive A3 1000
rmacro_a2 macro_a2_drive A2 1000
rmacro_a1 macro_a1_drive A1 1000
rmacro_a0 macro_a0_drive A0 1000
rmacro_d15 macro_d15_drive D15 1000
rmacro_d14 macro_d14_drive D14 1000
rmacro_d13 macro_d13_drive D13 1000
rmacro_d12 macro_d12_drive D12 1000
rmacro_d11 macro_d11_drive D11 1000
rmacro_d10 macro_d10_drive D10 1000
rmacro_d9 macro_d9_drive D9 1000
rmacro_d8 macro_d8_drive D8 1000
rmacro_d7 macro_d7_drive D7 1000
rmacro_d6 macro_d6_drive D6 1000
rmacro_d5 macro_d5_drive D5 1000
rmacro_d4 macro_d4_drive D4 1000
rmacro_d3 macro_d3_drive D3 1000
rmacro_d2 macro_d2_drive D2 1000
rmacro_d1 macro_d1_drive D1 1000
rmacro_d0 macro_d0_drive D0 1000
rmacro_we macro_we_drive WE 1000
rmacro_re macro_re_drive RE 1000
rmacro_ab3 macro_ab3_drive AB3 1000
rmacro_ab2 macro_ab2_drive AB2 1000
rmacro_ab1 macro_ab1_drive AB1 1000
rmacro_ab0 macro_ab0_drive AB0 1000
rmacro_reb macro_reb_drive REB 1000

xmacro CLK RST_N RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DLY0 DLY1
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 REB AB0 AB1 AB2 AB3 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7
+ QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 VDD 0 curkey_macro

* output loads, both ports
cq0 Q0 0 20f
cq1 Q1 0 20f
cq2 Q2 0 20f
cq3 Q3 0 20f
cq4 Q4 0 20f
cq5 Q5 0 20f
cq6 Q6 0 20f
cq7 Q7 0 20f
cq8 Q8 0 20f
cq9 Q9 0 20f
cq10 Q10 0 20f
cq11 Q11 0 20f
cq12 Q12 0 20f
cq13 Q13 0 20f
cq14 Q14 0 20f
cq15 Q15 0 20f
cqb0 QB0 0 20f
cqb1 QB1 0 20f
cqb2 QB2 0 20f
cqb3 QB3 0 20f
cqb4 QB4 0 20f
cqb5 QB5 0 20f
cqb6 QB6 0 20f
cqb7 QB7 0 20f
cqb8 QB8 0 20f
cqb9 QB9 0 20f
cqb10 QB10 0 20f
cqb11 QB11 0 20f
cqb12 QB12 0 20f
cqb13 QB13 0 20f
cqb14 QB14 0 20f
cqb15 QB15 0 20f

.csparam vdd={vdd}
.csparam tstop={tstop}
.csparam start={start}
.options klu
.tran 20p {tstop} 0 250p

.control
save v(clk) v(bist_start) v(bist_done) v(bist_fail) v(re) v(reb) v(we) v(a0) v(d0) v(q0) v(qb0) v(q7) v(qb7)
let half = vdd / 2
run

* BIST_START is first seen at the falling edge after it, and the march counts cycles from there
let first_fall = (floor((start - 5e-9) / 10e-9) + 1) * 10e-9 + 5e-9
let t_done = -1
meas tran t_done when v(bist_done)=$&half rise=1
if t_done < 0
  echo "march: BIST_DONE never rose"
end
let done_end = 0
let fail_end = 0
let t_last = tstop - 1e-9
meas tran done_end find v(bist_done) at=$&t_last
meas tran fail_end find v(bist_fail) at=$&t_last
let march_done = done_end gt half
let march_fail = fail_end gt half
let march_cycles = (t_done - first_fall) / 10e-9
echo "march_done = $&march_done"
echo "march_fail = $&march_fail"
echo "march_cycles = $&march_cycles"
set wr_singlescale
set wr_vecnames
wrdata march.txt v(clk) v(bist_start) v(bist_done) v(bist_fail) v(re) v(reb) v(we) v(a0) v(d0) v(q0) v(qb0)
+ v(q7) v(qb7)
rusage all
.endc
.end
