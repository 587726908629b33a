* curkey_lbl: forced keeper against a conventional keeper at one, two and four times the keeper width

* copies of curkey_lbl with a wider keeper, made by make keeper-compare
.include $ROOT/build/keeper/curkey_lbl_keeper2.spice
.include $ROOT/build/keeper/curkey_lbl_keeper4.spice

.param tslew=100p rsrc=1k
.param tpre=1n trwl1=1.2n twin=0.5n tfall1=6n
.param tpre2=11n trwl2=11.2n tfall2=22n

vdd vdd 0 {vdd}
vss vss 0 0

* Drive of one line, as in the lbl bench. A conventional keeper gets tlow={vdd} and tbhigh=0,
* so T stays high and TB low: the transmission gate is always on and M1 always off.
.subckt keeper_drive preb rwl0 rwl1 t tb tlow=0 tbhigh={vdd}
vpreb preb_src 0 pwl(0 0 {tpre} 0 {tpre+tslew} {vdd} {tfall1+0.2n} {vdd} {tfall1+0.2n+tslew} 0
+ {tpre2} 0 {tpre2+tslew} {vdd} {tfall2+0.2n} {vdd} {tfall2+0.2n+tslew} 0)
rpreb preb_src preb {rsrc}
vrwl0 rwl0_src 0 pwl(0 0 {trwl1} 0 {trwl1+tslew} {vdd} {tfall1} {vdd} {tfall1+tslew} 0)
rrwl0 rwl0_src rwl0 {rsrc}
vrwl1 rwl1_src 0 pwl(0 0 {trwl2} 0 {trwl2+tslew} {vdd} {tfall2} {vdd} {tfall2+tslew} 0)
rrwl1 rwl1_src rwl1 {rsrc}
vt t_src 0 pwl(0 {tlow} {trwl1+twin} {tlow} {trwl1+twin+tslew} {vdd} {tfall1+twin} {vdd} {tfall1+twin+tslew} {tlow}
+ {trwl2+twin} {tlow} {trwl2+twin+tslew} {vdd} {tfall2+twin} {vdd} {tfall2+twin+tslew} {tlow})
rt t_src t {rsrc}
vtb tb_src 0 pwl(0 {tbhigh} {trwl1+twin} {tbhigh} {trwl1+twin+tslew} 0 {tfall1+twin} 0 {tfall1+twin+tslew} {tbhigh}
+ {trwl2+twin} {tbhigh} {trwl2+twin+tslew} 0 {tfall2+twin} 0 {tfall2+twin+tslew} {tbhigh})
rtb tb_src tb {rsrc}
.ends

* Eight stacks on the line and the NAND2 after it, as in the lbl bench. Word 0 stores 1 and is
* read first, word 1 stores 0 and is read second.
.subckt keeper_line lbl rwl0 rwl1 vdd vss
rrwloff rwloff 0 {rsrc}
rwwl wwl 0 {rsrc}
rwbl wbl vdd {rsrc}
rwblb wblb vdd {rsrc}
rrwlboff rwlboff 0 {rsrc}
rlbl_b lbl_b vdd {rsrc}
xc0 rwl0 rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc1 rwl1 rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc2 rwloff rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc3 rwloff rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc4 rwloff rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc5 rwloff rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc6 rwloff rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
xc7 rwloff rwlboff wwl wbl wblb lbl lbl_b vdd vss curkey_bitcell
clbl lbl 0 4f
rother other vdd {rsrc}
xgbl lbl other gbl vdd vss curkey_gbl_driver
cgbl gbl 0 8f
.ends

* Six cases, each with its own drive and its own keeper supply. The zero-volt sources carry the
* current into T and TB.
xdrive1 preb1 rwl0_1 rwl1_1 t1_src tb1_src keeper_drive tlow=0 tbhigh={vdd}
vit1 t1_src t1 0
vitb1 tb1_src tb1 0
vkeeper1 vdd1 0 {vdd}
xkeeper1 preb1 t1 tb1 lbl1 vdd1 vss curkey_lbl
xline1 lbl1 rwl0_1 rwl1_1 vdd vss keeper_line

xdrive2 preb2 rwl0_2 rwl1_2 t2_src tb2_src keeper_drive tlow=0 tbhigh={vdd}
vit2 t2_src t2 0
vitb2 tb2_src tb2 0
vkeeper2 vdd2 0 {vdd}
xkeeper2 preb2 t2 tb2 lbl2 vdd2 vss curkey_lbl_keeper2
xline2 lbl2 rwl0_2 rwl1_2 vdd vss keeper_line

xdrive3 preb3 rwl0_3 rwl1_3 t3_src tb3_src keeper_drive tlow=0 tbhigh={vdd}
vit3 t3_src t3 0
vitb3 tb3_src tb3 0
vkeeper3 vdd3 0 {vdd}
xkeeper3 preb3 t3 tb3 lbl3 vdd3 vss curkey_lbl_keeper4
xline3 lbl3 rwl0_3 rwl1_3 vdd vss keeper_line

xdrive4 preb4 rwl0_4 rwl1_4 t4_src tb4_src keeper_drive tlow={vdd} tbhigh=0
vit4 t4_src t4 0
vitb4 tb4_src tb4 0
vkeeper4 vdd4 0 {vdd}
xkeeper4 preb4 t4 tb4 lbl4 vdd4 vss curkey_lbl
xline4 lbl4 rwl0_4 rwl1_4 vdd vss keeper_line

xdrive5 preb5 rwl0_5 rwl1_5 t5_src tb5_src keeper_drive tlow={vdd} tbhigh=0
vit5 t5_src t5 0
vitb5 tb5_src tb5 0
vkeeper5 vdd5 0 {vdd}
xkeeper5 preb5 t5 tb5 lbl5 vdd5 vss curkey_lbl_keeper2
xline5 lbl5 rwl0_5 rwl1_5 vdd vss keeper_line

xdrive6 preb6 rwl0_6 rwl1_6 t6_src tb6_src keeper_drive tlow={vdd} tbhigh=0
vit6 t6_src t6 0
vitb6 tb6_src tb6 0
vkeeper6 vdd6 0 {vdd}
xkeeper6 preb6 t6 tb6 lbl6 vdd6 vss curkey_lbl_keeper4
xline6 lbl6 rwl0_6 rwl1_6 vdd vss keeper_line

* stored data
.ic v(xline1.xc0.s)={vdd} v(xline1.xc0.sb)=0 v(xline1.xc1.s)=0 v(xline1.xc1.sb)={vdd}
.ic v(xline2.xc0.s)={vdd} v(xline2.xc0.sb)=0 v(xline2.xc1.s)=0 v(xline2.xc1.sb)={vdd}
.ic v(xline3.xc0.s)={vdd} v(xline3.xc0.sb)=0 v(xline3.xc1.s)=0 v(xline3.xc1.sb)={vdd}
.ic v(xline4.xc0.s)={vdd} v(xline4.xc0.sb)=0 v(xline4.xc1.s)=0 v(xline4.xc1.sb)={vdd}
.ic v(xline5.xc0.s)={vdd} v(xline5.xc0.sb)=0 v(xline5.xc1.s)=0 v(xline5.xc1.sb)={vdd}
.ic v(xline6.xc0.s)={vdd} v(xline6.xc0.sb)=0 v(xline6.xc1.s)=0 v(xline6.xc1.sb)={vdd}
.ic v(xline1.xc2.s)={vdd} v(xline1.xc3.s)={vdd} v(xline1.xc4.s)={vdd} v(xline1.xc5.s)={vdd} v(xline1.xc6.s)={vdd}
+ v(xline1.xc7.s)={vdd}
.ic v(xline2.xc2.s)={vdd} v(xline2.xc3.s)={vdd} v(xline2.xc4.s)={vdd} v(xline2.xc5.s)={vdd} v(xline2.xc6.s)={vdd}
+ v(xline2.xc7.s)={vdd}
.ic v(xline3.xc2.s)={vdd} v(xline3.xc3.s)={vdd} v(xline3.xc4.s)={vdd} v(xline3.xc5.s)={vdd} v(xline3.xc6.s)={vdd}
+ v(xline3.xc7.s)={vdd}
.ic v(xline4.xc2.s)={vdd} v(xline4.xc3.s)={vdd} v(xline4.xc4.s)={vdd} v(xline4.xc5.s)={vdd} v(xline4.xc6.s)={vdd}
+ v(xline4.xc7.s)={vdd}
.ic v(xline5.xc2.s)={vdd} v(xline5.xc3.s)={vdd} v(xline5.xc4.s)={vdd} v(xline5.xc5.s)={vdd} v(xline5.xc6.s)={vdd}
+ v(xline5.xc7.s)={vdd}
.ic v(xline6.xc2.s)={vdd} v(xline6.xc3.s)={vdd} v(xline6.xc4.s)={vdd} v(xline6.xc5.s)={vdd} v(xline6.xc6.s)={vdd}
+ v(xline6.xc7.s)={vdd}
.ic v(xline1.xc2.sb)=0 v(xline1.xc3.sb)=0 v(xline1.xc4.sb)=0 v(xline1.xc5.sb)=0 v(xline1.xc6.sb)=0 v(xline1.xc7.sb)=0
.ic v(xline2.xc2.sb)=0 v(xline2.xc3.sb)=0 v(xline2.xc4.sb)=0 v(xline2.xc5.sb)=0 v(xline2.xc6.sb)=0 v(xline2.xc7.sb)=0
.ic v(xline3.xc2.sb)=0 v(xline3.xc3.sb)=0 v(xline3.xc4.sb)=0 v(xline3.xc5.sb)=0 v(xline3.xc6.sb)=0 v(xline3.xc7.sb)=0
.ic v(xline4.xc2.sb)=0 v(xline4.xc3.sb)=0 v(xline4.xc4.sb)=0 v(xline4.xc5.sb)=0 v(xline4.xc6.sb)=0 v(xline4.xc7.sb)=0
.ic v(xline5.xc2.sb)=0 v(xline5.xc3.sb)=0 v(xline5.xc4.sb)=0 v(xline5.xc5.sb)=0 v(xline5.xc6.sb)=0 v(xline5.xc7.sb)=0
.ic v(xline6.xc2.sb)=0 v(xline6.xc3.sb)=0 v(xline6.xc4.sb)=0 v(xline6.xc5.sb)=0 v(xline6.xc6.sb)=0 v(xline6.xc7.sb)=0

.control
save v(vdd) v(preb1) v(rwl0_1) v(rwl1_1) v(lbl1) i(vkeeper1) i(vit1) i(vitb1) v(xdrive1.t_src) v(xdrive1.tb_src)
+ v(preb2) v(rwl0_2) v(rwl1_2) v(lbl2) i(vkeeper2) i(vit2) i(vitb2) v(xdrive2.t_src) v(xdrive2.tb_src)
+ v(preb3) v(rwl0_3) v(rwl1_3) v(lbl3) i(vkeeper3) i(vit3) i(vitb3) v(xdrive3.t_src) v(xdrive3.tb_src)
+ v(preb4) v(rwl0_4) v(rwl1_4) v(lbl4) i(vkeeper4) i(vit4) i(vitb4) v(xdrive4.t_src) v(xdrive4.tb_src)
+ v(preb5) v(rwl0_5) v(rwl1_5) v(lbl5) i(vkeeper5) i(vit5) i(vitb5) v(xdrive5.t_src) v(xdrive5.tb_src)
+ v(preb6) v(rwl0_6) v(rwl1_6) v(lbl6) i(vkeeper6) i(vit6) i(vitb6) v(xdrive6.t_src) v(xdrive6.tb_src)
tran 2p 34n
set wr_singlescale
set wr_vecnames
wrdata keeper.txt v(vdd) v(preb1) v(rwl0_1) v(rwl1_1) v(lbl1) i(vkeeper1) i(vit1) i(vitb1) v(xdrive1.t_src) v(xdrive1.tb_src)
+ v(preb2) v(rwl0_2) v(rwl1_2) v(lbl2) i(vkeeper2) i(vit2) i(vitb2) v(xdrive2.t_src) v(xdrive2.tb_src)
+ v(preb3) v(rwl0_3) v(rwl1_3) v(lbl3) i(vkeeper3) i(vit3) i(vitb3) v(xdrive3.t_src) v(xdrive3.tb_src)
+ v(preb4) v(rwl0_4) v(rwl1_4) v(lbl4) i(vkeeper4) i(vit4) i(vitb4) v(xdrive4.t_src) v(xdrive4.tb_src)
+ v(preb5) v(rwl0_5) v(rwl1_5) v(lbl5) i(vkeeper5) i(vit5) i(vitb5) v(xdrive5.t_src) v(xdrive5.tb_src)
+ v(preb6) v(rwl0_6) v(rwl1_6) v(lbl6) i(vkeeper6) i(vit6) i(vitb6) v(xdrive6.t_src) v(xdrive6.tb_src)
rusage all
.endc
.end
