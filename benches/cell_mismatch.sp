* curkey_bitcell: write and read of one cell on its loaded local bit lines, through both read ports

.param rsrc=1k

vdd vdd 0 {vdd}
vss vss 0 0

* read controls, the same for both ports
vpreb preb_src 0 pwl(0n 0 12n 0 12.1n {vdd} 17.2n {vdd} 17.3n 0 32n 0 32.1n {vdd} 37.2n {vdd} 37.3n 0 52n 0 52.1n {vdd} 57.2n {vdd} 57.3n 0)
rpreb preb_src preb {rsrc}
vrwl0 rwl0_src 0 pwl(0n 0 12.2n 0 12.3n {vdd} 17n {vdd} 17.1n 0 32.2n 0 32.3n {vdd} 37n {vdd} 37.1n 0 52.2n 0 52.3n {vdd} 57n {vdd} 57.1n 0)
rrwl0 rwl0_src rwl0 {rsrc}
vt t_src 0 pwl(0n 0 12.7n 0 12.8n {vdd} 17.5n {vdd} 17.6n 0 32.7n 0 32.8n {vdd} 37.5n {vdd} 37.6n 0 52.7n 0 52.8n {vdd} 57.5n {vdd} 57.6n 0)
rt t_src t {rsrc}
vtb tb_src 0 pwl(0n {vdd} 12.7n {vdd} 12.8n 0 17.5n 0 17.6n {vdd} 32.7n {vdd} 32.8n 0 37.5n 0 37.6n {vdd} 52.7n {vdd} 52.8n 0 57.5n 0 57.6n {vdd})
rtb tb_src tb {rsrc}

rpreb_b preb_src preb_b {rsrc}
rrwlb0 rwl0_src rwlb0 {rsrc}
rt_b t_src t_b {rsrc}
rtb_b tb_src tb_b {rsrc}

* write word line, 1k source impedance
vwwl0 wwl0_src 0 pwl(0n 0 2.2n 0 2.3n {vdd} 7n {vdd} 7.1n 0 22.2n 0 22.3n {vdd} 27n {vdd} 27.1n 0 42.2n 0 42.3n {vdd} 47n {vdd} 47.1n 0)
rwwl0 wwl0_src wwl0 {rsrc}
* write driver with its latched data: writes 0, then 1, then 0
vdata data_src 0 pwl(0n 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
rdata data_src data {rsrc}
vwdrv wdrv_src 0 pwl(0n 0 2n 0 2.1n {vdd} 7.5n {vdd} 7.6n 0 22n 0 22.1n {vdd} 27.5n {vdd} 27.6n 0 42n 0 42.1n {vdd} 47.5n {vdd} 47.6n 0)
rwdrv wdrv_src wdrv {rsrc}
xwrite data wdrv wbl wblb vdd vss curkey_write_driver

* idle words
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

* word 0 under test starts at 1, every other word stores 1
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb preb t tb preb_b t_b tb_b gbl gbl_b vdd vss curkey_column
.ic v(xcol.xcell0.s)={vdd} v(xcol.xcell0.sb)=0
.ic v(xcol.xcell1.s)={vdd} v(xcol.xcell1.sb)=0 v(xcol.xcell2.s)={vdd} v(xcol.xcell2.sb)=0 v(xcol.xcell3.s)={vdd} v(xcol.xcell3.sb)=0
.ic v(xcol.xcell4.s)={vdd} v(xcol.xcell4.sb)=0 v(xcol.xcell5.s)={vdd} v(xcol.xcell5.sb)=0 v(xcol.xcell6.s)={vdd} v(xcol.xcell6.sb)=0
.ic v(xcol.xcell7.s)={vdd} v(xcol.xcell7.sb)=0 v(xcol.xcell8.s)={vdd} v(xcol.xcell8.sb)=0 v(xcol.xcell9.s)={vdd} v(xcol.xcell9.sb)=0
.ic v(xcol.xcell10.s)={vdd} v(xcol.xcell10.sb)=0 v(xcol.xcell11.s)={vdd} v(xcol.xcell11.sb)=0 v(xcol.xcell12.s)={vdd} v(xcol.xcell12.sb)=0
.ic v(xcol.xcell13.s)={vdd} v(xcol.xcell13.sb)=0 v(xcol.xcell14.s)={vdd} v(xcol.xcell14.sb)=0 v(xcol.xcell15.s)={vdd} v(xcol.xcell15.sb)=0

* out latch input estimates
cgbl gbl 0 2f
cgbl_b gbl_b 0 2f

* spare gate for the trip point
vtrip trip_src 0 0
rtrip trip_src trip_in {rsrc}
xtrip trip_in vdd trip_out vdd vss curkey_gbl_driver

.include $ROOT/spice/curkey_column.spice

.csparam vdd={vdd}
.control
option numdgt=6
save v(xcol.xcell0.s) v(xcol.xcell0.sb) v(xcol.lbl0) v(xcol.lbl_b0) v(gbl) v(gbl_b) v(wwl0) v(t) v(trip_in) v(trip_out)
let half = vdd/2

* trip point: a coarse sweep finds it, then the 2 mV grid around it
dc vtrip 0 $&vdd 20m
meas dc trip_coarse find v(trip_in) when v(trip_out)=$&half cross=1
let trip_from = 2m*floor((trip_coarse - 40m)/2m)
let trip_to = trip_from + 80m
dc vtrip $&trip_from $&trip_to 2m
meas dc trip find v(trip_in) when v(trip_out)=$&half cross=1
set tripval = "$&trip"

* Steps of at most 40 ps, since without a cap the print step bounds every step. The run ends just after the
* last read's keeper enable falls.
tran 5p 58n 0 40p
let sdiff = v(xcol.xcell0.s) - v(xcol.xcell0.sb)
let lbl = v(xcol.lbl0)
let lbl_b = v(xcol.lbl_b0)

* writes: the cell must flip before its word line falls
meas tran flip0 when sdiff=0 fall=1 td=2n
meas tran wwl_fall0 when v(wwl0)=$&half fall=1
meas tran flip2 when sdiff=0 rise=1 td=22n
meas tran wwl_fall2 when v(wwl0)=$&half fall=2
meas tran flip4 when sdiff=0 fall=1 td=42n
meas tran wwl_fall4 when v(wwl0)=$&half fall=3
meas tran state0 find sdiff at=9n
meas tran state2 find sdiff at=29n
meas tran state4 find sdiff at=49n

* reads on both ports: each local bit line against the NAND2 trip
meas tran t_rise1 when v(t)=$&half rise=1
meas tran t_rise3 when v(t)=$&half rise=2
meas tran t_rise5 when v(t)=$&half rise=3
meas tran lbl_min1 min lbl from=12.2n to=17n
meas tran lbl_at3 find lbl when v(t)=$&half rise=2
meas tran lbl_min5 min lbl from=52.2n to=57n
meas tran lbl_end1 find lbl at=17n
meas tran lbl_end3 find lbl at=37n
meas tran lbl_end5 find lbl at=57n
meas tran gbl_end1 find v(gbl) at=17n
meas tran gbl_end3 find v(gbl) at=37n
meas tran gbl_end5 find v(gbl) at=57n
meas tran lbl_b_min1 min lbl_b from=12.2n to=17n
meas tran lbl_b_at3 find lbl_b when v(t)=$&half rise=2
meas tran lbl_b_min5 min lbl_b from=52.2n to=57n
meas tran lbl_b_end1 find lbl_b at=17n
meas tran lbl_b_end3 find lbl_b at=37n
meas tran lbl_b_end5 find lbl_b at=57n
meas tran gbl_b_end1 find v(gbl_b) at=17n
meas tran gbl_b_end3 find v(gbl_b) at=37n
meas tran gbl_b_end5 find v(gbl_b) at=57n

let write_errors = (state0 gt 0) + (state2 lt 0) + (state4 gt 0)
let read_errors = (lbl_end1 lt $tripval) + (lbl_end3 gt $tripval) + (lbl_end5 lt $tripval)
let gbl_errors = (gbl_end1 gt half) + (gbl_end3 lt half) + (gbl_end5 gt half)
let read_b_errors = (lbl_b_end1 lt $tripval) + (lbl_b_end3 gt $tripval) + (lbl_b_end5 lt $tripval)
let gbl_b_errors = (gbl_b_end1 gt half) + (gbl_b_end3 lt half) + (gbl_b_end5 gt half)
let errors = write_errors + read_errors + gbl_errors + read_b_errors + gbl_b_errors

let margin0 = wwl_fall0 - flip0
let margin2 = wwl_fall2 - flip2
let margin4 = wwl_fall4 - flip4
let margin02 = (margin0 + margin2 - abs(margin0 - margin2))/2
let write_margin_ns = 1e9*(margin02 + margin4 - abs(margin02 - margin4))/2
let lbl_min15 = (lbl_min1 + lbl_min5 - abs(lbl_min1 - lbl_min5))/2
let lbl_b_min15 = (lbl_b_min1 + lbl_b_min5 - abs(lbl_b_min1 - lbl_b_min5))/2
let lbl_min_both = (lbl_min15 + lbl_b_min15 - abs(lbl_min15 - lbl_b_min15))/2
let lbl_at_both = (lbl_at3 + lbl_b_at3 + abs(lbl_at3 - lbl_b_at3))/2
let read0_margin_mv = 1e3*(lbl_min_both - $tripval)
let read1_margin_mv = 1e3*($tripval - lbl_at_both)
echo "errors = $&errors"
echo "write_margin_ns = $&write_margin_ns"
echo "read0_margin_mv = $&read0_margin_mv"
echo "read1_margin_mv = $&read1_margin_mv"
rusage all
.endc
.end
