* run cost test: three buffers and a pair, seventeen kit devices
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include run_cost_cells.spice
.param vdd=1.8
vvdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
xbuffer0 a b vdd 0 buffer
xbuffer1 b c vdd 0 buffer
XBUFFER2 c d vdd 0 Buffer
xpair d e vdd 0 pair
c1 e 0 1f
r1 e f 1k ; x5 e f vdd 0 buffer
.tran 10p 20n 0 100p
.control
xnot_an_instance a b buffer
run
.endc
.end
