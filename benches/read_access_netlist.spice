* Read access netlist around the far column: far words of both segments, both data values
* logic cells and the levels above the column
.include $ROOT/build/ctrl/curkey_ctrl.spice
.include $ROOT/spice/curkey_array_critical.spice
.include $ROOT/spice/curkey_macro.spice

* pins through their source resistance, changing at the setup limit
.include $ROOT/build/stimulus/read_access.spice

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
* Device bypass: ngspice skips a device whose terminals have not moved. It took 20 % less time at ss_cold
* and ff_hot, both at -40 C, and moved no figure by more than 0.4 ps.
.options klu bypass=1
* Steps of at most 30 ps. The access time at tt agreed within 4 ps with a run at 10 ps, and at 40 ps and
* more it came out 9 to 24 ps late.
.tran 5p {tstop} 0 30p
