* curkey_lbl: forced keeper on one local bit line of eight stacks

.param tslew=100p rsrc=1k
.param tpre=1n trwl1=1.2n twin=0.5n tfall1=6n
.param tpre2=11n trwl2=11.2n tfall2=22n

vdd vdd 0 {vdd}
vss vss 0 0

* precharge, word lines, forced-off window
vpreb preb_src 0 pwl(0 0 {tpre} 0 {tpre+tslew} {vdd} {tfall1+0.2n} {vdd} {tfall1+0.2n+tslew} 0
+ {tpre2} 0 {tpre2+tslew} {vdd} {tfall2+0.2n} {vdd} {tfall2+0.2n+tslew} 0)
rpreb preb_src preb {rsrc}
vrwl0 rwl0_src 0 pwl(0 0 {trwl1} 0 {trwl1+tslew} {vdd} {tfall1} {vdd} {tfall1+tslew} 0)
rrwl0 rwl0_src rwl0 {rsrc}
vrwl1 rwl1_src 0 pwl(0 0 {trwl2} 0 {trwl2+tslew} {vdd} {tfall2} {vdd} {tfall2+tslew} 0)
rrwl1 rwl1_src rwl1 {rsrc}
vt t_src 0 pwl(0 0 {trwl1+twin} 0 {trwl1+twin+tslew} {vdd} {tfall1+twin} {vdd} {tfall1+twin+tslew} 0
+ {trwl2+twin} 0 {trwl2+twin+tslew} {vdd} {tfall2+twin} {vdd} {tfall2+twin+tslew} 0)
rt t_src t {rsrc}
vtb tb_src 0 pwl(0 {vdd} {trwl1+twin} {vdd} {trwl1+twin+tslew} 0 {tfall1+twin} 0 {tfall1+twin+tslew} {vdd}
+ {trwl2+twin} {vdd} {trwl2+twin+tslew} 0 {tfall2+twin} 0 {tfall2+twin+tslew} {vdd})
rtb tb_src tb {rsrc}

* idle word lines and write bit lines
rrwloff rwloff 0 {rsrc}
rwwl wwl 0 {rsrc}
rwbl wbl vdd {rsrc}
rwblb wblb vdd {rsrc}

* port B idle, its line held at the precharge level
rrwlboff rwlboff 0 {rsrc}
rlbl_b lbl_b vdd {rsrc}

* word 0 stores 1 and is read first, word 1 stores 0 and is read second
xc0 rwl0 rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc1 rwl1 rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc2 rwloff rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc3 rwloff rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc4 rwloff rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc5 rwloff rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc6 rwloff rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc7 rwloff rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
.ic v(xc0.s)={vdd} v(xc0.sb)=0 v(xc1.s)=0 v(xc1.sb)={vdd}
.ic v(xc2.s)={vdd} v(xc2.sb)=0 v(xc3.s)={vdd} v(xc3.sb)=0 v(xc4.s)={vdd} v(xc4.sb)=0
.ic v(xc5.s)={vdd} v(xc5.sb)=0 v(xc6.s)={vdd} v(xc6.sb)=0 v(xc7.s)={vdd} v(xc7.sb)=0

xlbl preb t tb lbl vdd vss curkey_lbl
clbl lbl 0 4f

* next stage, the other line held at its precharged level
rother other vdd {rsrc}
xgbl lbl other gbl vdd vss curkey_gbl_driver
cgbl gbl 0 8f

* spare gate for the trip point
vtrip trip_src 0 0
rtrip trip_src trip_in {rsrc}
xtrip trip_in vdd trip_out vdd vss curkey_gbl_driver

.csparam vdd={vdd}
.control
option numdgt=6
save v(lbl) v(rwl0) v(rwl1) v(t) v(gbl) v(xlbl.p) v(trip_in) v(trip_out)
let half = vdd/2

dc vtrip 0 $&vdd 2m
meas dc trip find v(trip_in) when v(trip_out)=$&half cross=1
set tripval = "$&trip"

tran 2p 34n
meas tran rwl_rise when v(rwl0)=$&half rise=1
meas tran lbl_half when v(lbl)=$&half fall=1
meas tran lbl_trip when v(lbl)=$tripval fall=1
meas tran t_rise1 when v(t)=$&half rise=1
meas tran p_min1 min v(xlbl.p) from=$&rwl_rise to=$&t_rise1
meas tran t_rise2 when v(t)=$&half rise=2
let hold_end = t_rise2 + 10n
meas tran lbl_min2 min v(lbl) from=$&t_rise2 to=$&hold_end

let t_lbl_ns = (lbl_half - rwl_rise)*1e9
let keeper_gate_drop_mv = (vdd - p_min1)*1e3
let window_margin_ns = (t_rise1 - lbl_trip)*1e9
let hold_drop_mv = (vdd - lbl_min2)*1e3
echo "trip_v = $tripval"
echo "t_lbl_ns = $&t_lbl_ns"
echo "keeper_gate_drop_mv = $&keeper_gate_drop_mv"
echo "window_margin_ns = $&window_margin_ns"
echo "hold_drop_mv = $&hold_drop_mv"
rusage all
.endc
.end
