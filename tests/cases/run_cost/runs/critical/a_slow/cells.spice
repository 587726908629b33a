* run cost test: cells
.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn y a vss vss
+ sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends inverter

.subckt buffer a y vdd vss
x1 a n vdd vss inverter
x2 n y vdd vss inverter
.ends buffer

.subckt pair a y vdd vss
* x9 a y vdd vss inverter
xfirst a n vdd vss buffer
mlast y n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
cload y vss 2f
.ends pair
