* curkey_column: coupling between the two ports' local bit lines of one segment

.param tslew=100p rsrc=1k
.param tpre=1n trwl=1.2n twin=0.5n tevaluate=50n

vdd vdd 0 {vdd}
vss vss 0 0

* both ports evaluate, stretched
vpreb preb_src 0 pwl(0 0 {tpre} 0 {tpre+tslew} {vdd})
vrwl rwl_src 0 pwl(0 0 {trwl} 0 {trwl+tslew} {vdd})
vt t_src 0 pwl(0 0 {trwl+twin} 0 {trwl+twin+tslew} {vdd})
vtb tb_src 0 pwl(0 {vdd} {trwl+twin} {vdd} {trwl+twin+tslew} 0)

* column a: port A reads word 1 (stores 1), port B reads word 0 (stores 0)
ra_preb preb_src a_preb {rsrc}
ra_preb_b preb_src a_preb_b {rsrc}
ra_t t_src a_t {rsrc}
ra_t_b t_src a_t_b {rsrc}
ra_tb tb_src a_tb {rsrc}
ra_tb_b tb_src a_tb_b {rsrc}
ra_rwl0 a_rwl0 0 {rsrc}
ra_rwl1 rwl_src a_rwl1 {rsrc}
ra_rwl2 a_rwl2 0 {rsrc}
ra_rwl3 a_rwl3 0 {rsrc}
ra_rwl4 a_rwl4 0 {rsrc}
ra_rwl5 a_rwl5 0 {rsrc}
ra_rwl6 a_rwl6 0 {rsrc}
ra_rwl7 a_rwl7 0 {rsrc}
ra_rwl8 a_rwl8 0 {rsrc}
ra_rwl9 a_rwl9 0 {rsrc}
ra_rwl10 a_rwl10 0 {rsrc}
ra_rwl11 a_rwl11 0 {rsrc}
ra_rwl12 a_rwl12 0 {rsrc}
ra_rwl13 a_rwl13 0 {rsrc}
ra_rwl14 a_rwl14 0 {rsrc}
ra_rwl15 a_rwl15 0 {rsrc}
ra_rwlb0 rwl_src a_rwlb0 {rsrc}
ra_rwlb1 a_rwlb1 0 {rsrc}
ra_rwlb2 a_rwlb2 0 {rsrc}
ra_rwlb3 a_rwlb3 0 {rsrc}
ra_rwlb4 a_rwlb4 0 {rsrc}
ra_rwlb5 a_rwlb5 0 {rsrc}
ra_rwlb6 a_rwlb6 0 {rsrc}
ra_rwlb7 a_rwlb7 0 {rsrc}
ra_rwlb8 a_rwlb8 0 {rsrc}
ra_rwlb9 a_rwlb9 0 {rsrc}
ra_rwlb10 a_rwlb10 0 {rsrc}
ra_rwlb11 a_rwlb11 0 {rsrc}
ra_rwlb12 a_rwlb12 0 {rsrc}
ra_rwlb13 a_rwlb13 0 {rsrc}
ra_rwlb14 a_rwlb14 0 {rsrc}
ra_rwlb15 a_rwlb15 0 {rsrc}
ra_wwl0 a_wwl0 0 {rsrc}
ra_wwl1 a_wwl1 0 {rsrc}
ra_wwl2 a_wwl2 0 {rsrc}
ra_wwl3 a_wwl3 0 {rsrc}
ra_wwl4 a_wwl4 0 {rsrc}
ra_wwl5 a_wwl5 0 {rsrc}
ra_wwl6 a_wwl6 0 {rsrc}
ra_wwl7 a_wwl7 0 {rsrc}
ra_wwl8 a_wwl8 0 {rsrc}
ra_wwl9 a_wwl9 0 {rsrc}
ra_wwl10 a_wwl10 0 {rsrc}
ra_wwl11 a_wwl11 0 {rsrc}
ra_wwl12 a_wwl12 0 {rsrc}
ra_wwl13 a_wwl13 0 {rsrc}
ra_wwl14 a_wwl14 0 {rsrc}
ra_wwl15 a_wwl15 0 {rsrc}
ra_wbl a_wbl vdd {rsrc}
ra_wblb a_wblb vdd {rsrc}
ca_gbl a_gbl 0 2f
ca_gbl_b a_gbl_b 0 2f
xcola a_rwl0 a_rwl1 a_rwl2 a_rwl3 a_rwl4 a_rwl5 a_rwl6 a_rwl7 a_rwl8 a_rwl9 a_rwl10 a_rwl11 a_rwl12 a_rwl13 a_rwl14 a_rwl15
+ a_rwlb0 a_rwlb1 a_rwlb2 a_rwlb3 a_rwlb4 a_rwlb5 a_rwlb6 a_rwlb7 a_rwlb8 a_rwlb9 a_rwlb10 a_rwlb11 a_rwlb12 a_rwlb13 a_rwlb14 a_rwlb15
+ a_wwl0 a_wwl1 a_wwl2 a_wwl3 a_wwl4 a_wwl5 a_wwl6 a_wwl7 a_wwl8 a_wwl9 a_wwl10 a_wwl11 a_wwl12 a_wwl13 a_wwl14 a_wwl15
+ a_wbl a_wblb a_preb a_t a_tb a_preb_b a_t_b a_tb_b a_gbl a_gbl_b vdd vss curkey_column

* column b: port B reads word 1 (stores 1), port A reads word 0 (stores 0)
rb_preb preb_src b_preb {rsrc}
rb_preb_b preb_src b_preb_b {rsrc}
rb_t t_src b_t {rsrc}
rb_t_b t_src b_t_b {rsrc}
rb_tb tb_src b_tb {rsrc}
rb_tb_b tb_src b_tb_b {rsrc}
rb_rwl0 rwl_src b_rwl0 {rsrc}
rb_rwl1 b_rwl1 0 {rsrc}
rb_rwl2 b_rwl2 0 {rsrc}
rb_rwl3 b_rwl3 0 {rsrc}
rb_rwl4 b_rwl4 0 {rsrc}
rb_rwl5 b_rwl5 0 {rsrc}
rb_rwl6 b_rwl6 0 {rsrc}
rb_rwl7 b_rwl7 0 {rsrc}
rb_rwl8 b_rwl8 0 {rsrc}
rb_rwl9 b_rwl9 0 {rsrc}
rb_rwl10 b_rwl10 0 {rsrc}
rb_rwl11 b_rwl11 0 {rsrc}
rb_rwl12 b_rwl12 0 {rsrc}
rb_rwl13 b_rwl13 0 {rsrc}
rb_rwl14 b_rwl14 0 {rsrc}
rb_rwl15 b_rwl15 0 {rsrc}
rb_rwlb0 b_rwlb0 0 {rsrc}
rb_rwlb1 rwl_src b_rwlb1 {rsrc}
rb_rwlb2 b_rwlb2 0 {rsrc}
rb_rwlb3 b_rwlb3 0 {rsrc}
rb_rwlb4 b_rwlb4 0 {rsrc}
rb_rwlb5 b_rwlb5 0 {rsrc}
rb_rwlb6 b_rwlb6 0 {rsrc}
rb_rwlb7 b_rwlb7 0 {rsrc}
rb_rwlb8 b_rwlb8 0 {rsrc}
rb_rwlb9 b_rwlb9 0 {rsrc}
rb_rwlb10 b_rwlb10 0 {rsrc}
rb_rwlb11 b_rwlb11 0 {rsrc}
rb_rwlb12 b_rwlb12 0 {rsrc}
rb_rwlb13 b_rwlb13 0 {rsrc}
rb_rwlb14 b_rwlb14 0 {rsrc}
rb_rwlb15 b_rwlb15 0 {rsrc}
rb_wwl0 b_wwl0 0 {rsrc}
rb_wwl1 b_wwl1 0 {rsrc}
rb_wwl2 b_wwl2 0 {rsrc}
rb_wwl3 b_wwl3 0 {rsrc}
rb_wwl4 b_wwl4 0 {rsrc}
rb_wwl5 b_wwl5 0 {rsrc}
rb_wwl6 b_wwl6 0 {rsrc}
rb_wwl7 b_wwl7 0 {rsrc}
rb_wwl8 b_wwl8 0 {rsrc}
rb_wwl9 b_wwl9 0 {rsrc}
rb_wwl10 b_wwl10 0 {rsrc}
rb_wwl11 b_wwl11 0 {rsrc}
rb_wwl12 b_wwl12 0 {rsrc}
rb_wwl13 b_wwl13 0 {rsrc}
rb_wwl14 b_wwl14 0 {rsrc}
rb_wwl15 b_wwl15 0 {rsrc}
rb_wbl b_wbl vdd {rsrc}
rb_wblb b_wblb vdd {rsrc}
cb_gbl b_gbl 0 2f
cb_gbl_b b_gbl_b 0 2f
xcolb b_rwl0 b_rwl1 b_rwl2 b_rwl3 b_rwl4 b_rwl5 b_rwl6 b_rwl7 b_rwl8 b_rwl9 b_rwl10 b_rwl11 b_rwl12 b_rwl13 b_rwl14 b_rwl15
+ b_rwlb0 b_rwlb1 b_rwlb2 b_rwlb3 b_rwlb4 b_rwlb5 b_rwlb6 b_rwlb7 b_rwlb8 b_rwlb9 b_rwlb10 b_rwlb11 b_rwlb12 b_rwlb13 b_rwlb14 b_rwlb15
+ b_wwl0 b_wwl1 b_wwl2 b_wwl3 b_wwl4 b_wwl5 b_wwl6 b_wwl7 b_wwl8 b_wwl9 b_wwl10 b_wwl11 b_wwl12 b_wwl13 b_wwl14 b_wwl15
+ b_wbl b_wblb b_preb b_t b_tb b_preb_b b_t_b b_tb_b b_gbl b_gbl_b vdd vss curkey_column

* word 0 stores 0, every other word stores 1
.ic v(xcola.xcell0.s)=0 v(xcola.xcell0.sb)={vdd} v(xcola.xcell1.s)={vdd} v(xcola.xcell1.sb)=0 v(xcola.xcell2.s)={vdd} v(xcola.xcell2.sb)=0 v(xcola.xcell3.s)={vdd} v(xcola.xcell3.sb)=0
.ic v(xcola.xcell4.s)={vdd} v(xcola.xcell4.sb)=0 v(xcola.xcell5.s)={vdd} v(xcola.xcell5.sb)=0 v(xcola.xcell6.s)={vdd} v(xcola.xcell6.sb)=0 v(xcola.xcell7.s)={vdd} v(xcola.xcell7.sb)=0
.ic v(xcola.xcell8.s)={vdd} v(xcola.xcell8.sb)=0 v(xcola.xcell9.s)={vdd} v(xcola.xcell9.sb)=0 v(xcola.xcell10.s)={vdd} v(xcola.xcell10.sb)=0 v(xcola.xcell11.s)={vdd} v(xcola.xcell11.sb)=0
.ic v(xcola.xcell12.s)={vdd} v(xcola.xcell12.sb)=0 v(xcola.xcell13.s)={vdd} v(xcola.xcell13.sb)=0 v(xcola.xcell14.s)={vdd} v(xcola.xcell14.sb)=0 v(xcola.xcell15.s)={vdd} v(xcola.xcell15.sb)=0
.ic v(xcolb.xcell0.s)=0 v(xcolb.xcell0.sb)={vdd} v(xcolb.xcell1.s)={vdd} v(xcolb.xcell1.sb)=0 v(xcolb.xcell2.s)={vdd} v(xcolb.xcell2.sb)=0 v(xcolb.xcell3.s)={vdd} v(xcolb.xcell3.sb)=0
.ic v(xcolb.xcell4.s)={vdd} v(xcolb.xcell4.sb)=0 v(xcolb.xcell5.s)={vdd} v(xcolb.xcell5.sb)=0 v(xcolb.xcell6.s)={vdd} v(xcolb.xcell6.sb)=0 v(xcolb.xcell7.s)={vdd} v(xcolb.xcell7.sb)=0
.ic v(xcolb.xcell8.s)={vdd} v(xcolb.xcell8.sb)=0 v(xcolb.xcell9.s)={vdd} v(xcolb.xcell9.sb)=0 v(xcolb.xcell10.s)={vdd} v(xcolb.xcell10.sb)=0 v(xcolb.xcell11.s)={vdd} v(xcolb.xcell11.sb)=0
.ic v(xcolb.xcell12.s)={vdd} v(xcolb.xcell12.sb)=0 v(xcolb.xcell13.s)={vdd} v(xcolb.xcell13.sb)=0 v(xcolb.xcell14.s)={vdd} v(xcolb.xcell14.sb)=0 v(xcolb.xcell15.s)={vdd} v(xcolb.xcell15.sb)=0

.include $ROOT/spice/curkey_column.spice

.csparam vdd={vdd}
.csparam tend={trwl+tevaluate}
.control
option numdgt=6
save v(xcola.lbl_b0) v(xcolb.lbl0) v(xcola.lbl0) v(xcolb.lbl_b0) v(a_rwl1)
let half = vdd/2
tran 5p $&tend
meas tran rwl_rise when v(a_rwl1)=$&half rise=1
meas tran aggressor_a_min min v(xcola.lbl0) from=$&rwl_rise to=$&tend
meas tran aggressor_b_min min v(xcolb.lbl_b0) from=$&rwl_rise to=$&tend
meas tran victim_b_min min v(xcola.lbl_b0) from=$&rwl_rise to=$&tend
meas tran victim_a_min min v(xcolb.lbl0) from=$&rwl_rise to=$&tend
let coupling_a_mv = (vdd - victim_b_min)*1e3
let coupling_b_mv = (vdd - victim_a_min)*1e3
let coupling_mv = coupling_a_mv
if coupling_b_mv > coupling_a_mv
  let coupling_mv = coupling_b_mv
end
let aggressor_a_fall_mv = (vdd - aggressor_a_min)*1e3
let aggressor_b_fall_mv = (vdd - aggressor_b_min)*1e3
echo "coupling_a_mv = $&coupling_a_mv"
echo "coupling_b_mv = $&coupling_b_mv"
echo "coupling_mv = $&coupling_mv"
echo "aggressor_a_fall_mv = $&aggressor_a_fall_mv"
echo "aggressor_b_fall_mv = $&aggressor_b_fall_mv"
rusage all
.endc
.end
