* Curkey whole macro at 100 MHz: checkerboard, inverse and address-in-data written and read through both ports

* logic cells and the levels above the leaf cells
.include $ROOT/build/ctrl/curkey_ctrl.spice
.include $ROOT/spice/curkey_column.spice
.include $ROOT/spice/curkey_array.spice
.include $ROOT/spice/curkey_macro.spice

* pins through their source resistance, changing at the setup limit
.include $ROOT/build/stimulus/macro.spice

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
.csparam tstop={tstop}
* Device bypass skips the model of a device whose terminals have not moved. At tt it took 15 % less time
* for the same iterations, errors and checked bits, with every output edge within 2 ps. It stays out of the
* critical view, where it moved a falling word line by 27 ps at ss_cold.
.options klu bypass=1
* Steps of at most 250 ps: on the critical view this took 7 % less time than 100 ps for the same errors and
* checked bits, and 1 ns saved only 3 % more, because only the quiet part of each cycle steps longer.
.tran 20p {tstop} 0 250p

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(q15) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12)
+ v(qb13) v(qb14) v(qb15)
run
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
+ v(q13) v(q14) v(q15) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9)
+ v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
rusage all
.endc
.end
