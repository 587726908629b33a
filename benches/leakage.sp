* Curkey leakage: clock stopped low with all zeros and all ones written, or stopped high after a read

* logic cells and the levels above the leaf cells
.include $ROOT/build/ctrl/curkey_ctrl.spice
.include $ROOT/spice/curkey_column.spice
.include $ROOT/spice/curkey_array.spice
.include $ROOT/spice/curkey_macro.spice

* pins through their source resistance, with the windows of the leakage states
.include $ROOT/build/stimulus/leakage.spice

* The run stops after the all-ones stretch. With clock_high=1 (signoff sim ... --at clock_high=1) it goes
* on through a read of word 0 on both ports and the clock left high, the hand run of make leakage-after-read.
* make leakage-after-write runs a copy whose pin drive adds a write with both read enables high before the stop.
.param clock_high=0
.param tend={clock_high > 0.5 ? high_to + 0.5n : ones_to + 0.5n}

vvdd VDD 0 {vdd}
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
.csparam tend={tend}
.csparam clock_high={clock_high}
.csparam zeros_from={zeros_from} zeros_to={zeros_to}
.csparam ones_from={ones_from} ones_to={ones_to}
.csparam high_from={high_from} high_to={high_to}
* No device bypass: a bypassed device keeps a stale current, which moved the all-zeros leakage by 1.3 % at
* ff_hot and turned the off bias's current in bias_wake negative.
.options klu
.tran 20p {tend} 0 200p

.control
save i(vvdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
run

* clock stopped low and both read enables low
meas tran current_zeros avg i(vvdd) from=$&zeros_from to=$&zeros_to
meas tran current_ones avg i(vvdd) from=$&ones_from to=$&ones_to
let i_leak_zeros_ua = -current_zeros * 1e6
let i_leak_ones_ua = -current_ones * 1e6
let i_leak_ua = max(i_leak_zeros_ua, i_leak_ones_ua)
echo "i_leak_zeros_ua = $&i_leak_zeros_ua"
echo "i_leak_ones_ua = $&i_leak_ones_ua"
echo "i_leak_ua = $&i_leak_ua"

* clock stopped high after the last clocked cycle, both read enables low
if clock_high > 0.5
  meas tran current_high avg i(vvdd) from=$&high_from to=$&high_to
  let i_leak_high_ua = -current_high * 1e6
  echo "i_leak_high_ua = $&i_leak_high_ua"

* word 0 must have read back as all ones on both ports, or the array was not written
  let high_read_errors = 0
  foreach output q qb
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q_end = 0
      meas tran q_end find v($output$bit) at=$&high_to
      if q_end < 0.8*vdd
        let high_read_errors = high_read_errors + 1
      end
    end
  end
  echo "high_read_errors = $&high_read_errors"
end
rusage all
.endc
.end
