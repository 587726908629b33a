* curkey_column: droop of a local bit line that must stay high

.param tslew=100p rsrc=1k
.param tpre=1n trwl=1.2n twin=0.5n tevaluate=50n

vdd vdd 0 {vdd}
vss vss 0 0

* stretched evaluate phase
vpreb preb_src 0 pwl(0 0 {tpre} 0 {tpre+tslew} {vdd})
rpreb preb_src preb {rsrc}
vrwl0 rwl0_src 0 pwl(0 0 {trwl} 0 {trwl+tslew} {vdd})
rrwl0 rwl0_src rwl0 {rsrc}
vt t_src 0 pwl(0 0 {trwl+twin} 0 {trwl+twin+tslew} {vdd})
rt t_src t {rsrc}
vtb tb_src 0 pwl(0 {vdd} {trwl+twin} {vdd} {trwl+twin+tslew} 0)
rtb tb_src tb {rsrc}

* idle word lines, write bit lines high
rrwl1 rwl1 0 {rsrc}
rrwl2 rwl2 0 {rsrc}
rrwl3 rwl3 0 {rsrc}
rrwl4 rwl4 0 {rsrc}
rrwl5 rwl5 0 {rsrc}
rrwl6 rwl6 0 {rsrc}
rrwl7 rwl7 0 {rsrc}
rrwl8 rwl8 0 {rsrc}
rrwl9 rwl9 0 {rsrc}
rrwl10 rwl10 0 {rsrc}
rrwl11 rwl11 0 {rsrc}
rrwl12 rwl12 0 {rsrc}
rrwl13 rwl13 0 {rsrc}
rrwl14 rwl14 0 {rsrc}
rrwl15 rwl15 0 {rsrc}
rwwl0 wwl0 0 {rsrc}
rwwl1 wwl1 0 {rsrc}
rwwl2 wwl2 0 {rsrc}
rwwl3 wwl3 0 {rsrc}
rwwl4 wwl4 0 {rsrc}
rwwl5 wwl5 0 {rsrc}
rwwl6 wwl6 0 {rsrc}
rwwl7 wwl7 0 {rsrc}
rwwl8 wwl8 0 {rsrc}
rwwl9 wwl9 0 {rsrc}
rwwl10 wwl10 0 {rsrc}
rwwl11 wwl11 0 {rsrc}
rwwl12 wwl12 0 {rsrc}
rwwl13 wwl13 0 {rsrc}
rwwl14 wwl14 0 {rsrc}
rwwl15 wwl15 0 {rsrc}
rwbl wbl vdd {rsrc}
rwblb wblb vdd {rsrc}

* port B idle: word lines low, precharging, keepers in feedback
rrwlb0 rwlb0 0 {rsrc}
rrwlb1 rwlb1 0 {rsrc}
rrwlb2 rwlb2 0 {rsrc}
rrwlb3 rwlb3 0 {rsrc}
rrwlb4 rwlb4 0 {rsrc}
rrwlb5 rwlb5 0 {rsrc}
rrwlb6 rwlb6 0 {rsrc}
rrwlb7 rwlb7 0 {rsrc}
rrwlb8 rwlb8 0 {rsrc}
rrwlb9 rwlb9 0 {rsrc}
rrwlb10 rwlb10 0 {rsrc}
rrwlb11 rwlb11 0 {rsrc}
rrwlb12 rwlb12 0 {rsrc}
rrwlb13 rwlb13 0 {rsrc}
rrwlb14 rwlb14 0 {rsrc}
rrwlb15 rwlb15 0 {rsrc}
rpreb_b preb_b 0 {rsrc}
rt_b t_b 0 {rsrc}
rtb_b tb_b vdd {rsrc}

* word 0 stores 0, every other word stores 1
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb preb t tb preb_b t_b tb_b gbl gbl_b vdd vss curkey_column
.ic v(xcol.xcell0.s)=0 v(xcol.xcell0.sb)={vdd} v(xcol.xcell1.s)={vdd} v(xcol.xcell1.sb)=0 v(xcol.xcell2.s)={vdd} v(xcol.xcell2.sb)=0 v(xcol.xcell3.s)={vdd} v(xcol.xcell3.sb)=0
.ic v(xcol.xcell4.s)={vdd} v(xcol.xcell4.sb)=0 v(xcol.xcell5.s)={vdd} v(xcol.xcell5.sb)=0 v(xcol.xcell6.s)={vdd} v(xcol.xcell6.sb)=0 v(xcol.xcell7.s)={vdd} v(xcol.xcell7.sb)=0
.ic v(xcol.xcell8.s)={vdd} v(xcol.xcell8.sb)=0 v(xcol.xcell9.s)={vdd} v(xcol.xcell9.sb)=0 v(xcol.xcell10.s)={vdd} v(xcol.xcell10.sb)=0 v(xcol.xcell11.s)={vdd} v(xcol.xcell11.sb)=0
.ic v(xcol.xcell12.s)={vdd} v(xcol.xcell12.sb)=0 v(xcol.xcell13.s)={vdd} v(xcol.xcell13.sb)=0 v(xcol.xcell14.s)={vdd} v(xcol.xcell14.sb)=0 v(xcol.xcell15.s)={vdd} v(xcol.xcell15.sb)=0

* out latch input estimates
cgbl gbl 0 2f
cgbl_b gbl_b 0 2f

.include $ROOT/spice/curkey_column.spice

.csparam vdd={vdd}
.csparam tend={trwl+tevaluate}
.control
option numdgt=6
save v(xcol.lbl0) v(rwl0) v(t) v(gbl)
let half = vdd/2
tran 5p $&tend
meas tran rwl_rise when v(rwl0)=$&half rise=1
meas tran lbl_min min v(xcol.lbl0) from=$&rwl_rise to=$&tend
meas tran gbl_max max v(gbl) from=$&rwl_rise to=$&tend
let droop_mv = (vdd - lbl_min)*1e3
let gbl_max_mv = gbl_max*1e3
echo "droop_mv = $&droop_mv"
echo "gbl_max_mv = $&gbl_max_mv"
rusage all
.endc
.end
