* bias_wake: delay-chain bias start-up from the frozen state

.param tslew=100p rsrc=1k
.param tre=2n tclkfall=2.2n period=10n
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* read enable rises with the clock stopped high after a read
vre re_src 0 pwl(0 0 {tre} 0 {tre+tslew} {vdd})
vrel rel_src 0 {vdd}
vdly0 dly0_src 0 {vdd}
vdly1 dly1_src 0 0

* one bias and chain for each delay from read enable to the next rising edge
.param rise0=0.8n
vrq0 rq0_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise0} 0 {tre+rise0+tslew} {vdd} {tre+rise0+period/2} {vdd} {tre+rise0+period/2+tslew} 0 {tre+rise0+period} 0 {tre+rise0+period+tslew} {vdd})
rrq0 rq0_src rq0 {rsrc}
vrqb0 rqb0_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise0} {vdd} {tre+rise0+tslew} 0 {tre+rise0+period/2} 0 {tre+rise0+period/2+tslew} {vdd} {tre+rise0+period} {vdd} {tre+rise0+period+tslew} 0)
rrqb0 rqb0_src rqb0 {rsrc}
rre0 re_src re0 {rsrc}
rrel0 rel_src rel0 {rsrc}
rdly00 dly0_src dly00 {rsrc}
rdly10 dly1_src dly10 {rsrc}
xbias0 re0 rel0 t0 vbn0 vbp0 vdd vss curkey_delay_bias
xchain0 rq0 rqb0 vbn0 vbp0 dly00 dly10 t0 tb0 vdd vss curkey_delay_chain
xtn0 vss t0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp0 vdd t0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp0 vdd tb0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct0 t0 vss 15f
ctb0 tb0 vss 15f

.param rise1=1n
vrq1 rq1_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise1} 0 {tre+rise1+tslew} {vdd} {tre+rise1+period/2} {vdd} {tre+rise1+period/2+tslew} 0 {tre+rise1+period} 0 {tre+rise1+period+tslew} {vdd})
rrq1 rq1_src rq1 {rsrc}
vrqb1 rqb1_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise1} {vdd} {tre+rise1+tslew} 0 {tre+rise1+period/2} 0 {tre+rise1+period/2+tslew} {vdd} {tre+rise1+period} {vdd} {tre+rise1+period+tslew} 0)
rrqb1 rqb1_src rqb1 {rsrc}
rre1 re_src re1 {rsrc}
rrel1 rel_src rel1 {rsrc}
rdly01 dly0_src dly01 {rsrc}
rdly11 dly1_src dly11 {rsrc}
xbias1 re1 rel1 t1 vbn1 vbp1 vdd vss curkey_delay_bias
xchain1 rq1 rqb1 vbn1 vbp1 dly01 dly11 t1 tb1 vdd vss curkey_delay_chain
xtn1 vss t1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp1 vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp1 vdd tb1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct1 t1 vss 15f
ctb1 tb1 vss 15f

.param rise2=1.25n
vrq2 rq2_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise2} 0 {tre+rise2+tslew} {vdd} {tre+rise2+period/2} {vdd} {tre+rise2+period/2+tslew} 0 {tre+rise2+period} 0 {tre+rise2+period+tslew} {vdd})
rrq2 rq2_src rq2 {rsrc}
vrqb2 rqb2_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise2} {vdd} {tre+rise2+tslew} 0 {tre+rise2+period/2} 0 {tre+rise2+period/2+tslew} {vdd} {tre+rise2+period} {vdd} {tre+rise2+period+tslew} 0)
rrqb2 rqb2_src rqb2 {rsrc}
rre2 re_src re2 {rsrc}
rrel2 rel_src rel2 {rsrc}
rdly02 dly0_src dly02 {rsrc}
rdly12 dly1_src dly12 {rsrc}
xbias2 re2 rel2 t2 vbn2 vbp2 vdd vss curkey_delay_bias
xchain2 rq2 rqb2 vbn2 vbp2 dly02 dly12 t2 tb2 vdd vss curkey_delay_chain
xtn2 vss t2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp2 vdd t2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp2 vdd tb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct2 t2 vss 15f
ctb2 tb2 vss 15f

.param rise3=1.5n
vrq3 rq3_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise3} 0 {tre+rise3+tslew} {vdd} {tre+rise3+period/2} {vdd} {tre+rise3+period/2+tslew} 0 {tre+rise3+period} 0 {tre+rise3+period+tslew} {vdd})
rrq3 rq3_src rq3 {rsrc}
vrqb3 rqb3_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise3} {vdd} {tre+rise3+tslew} 0 {tre+rise3+period/2} 0 {tre+rise3+period/2+tslew} {vdd} {tre+rise3+period} {vdd} {tre+rise3+period+tslew} 0)
rrqb3 rqb3_src rqb3 {rsrc}
rre3 re_src re3 {rsrc}
rrel3 rel_src rel3 {rsrc}
rdly03 dly0_src dly03 {rsrc}
rdly13 dly1_src dly13 {rsrc}
xbias3 re3 rel3 t3 vbn3 vbp3 vdd vss curkey_delay_bias
xchain3 rq3 rqb3 vbn3 vbp3 dly03 dly13 t3 tb3 vdd vss curkey_delay_chain
xtn3 vss t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp3 vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp3 vdd tb3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct3 t3 vss 15f
ctb3 tb3 vss 15f

.param rise4=2n
vrq4 rq4_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise4} 0 {tre+rise4+tslew} {vdd} {tre+rise4+period/2} {vdd} {tre+rise4+period/2+tslew} 0 {tre+rise4+period} 0 {tre+rise4+period+tslew} {vdd})
rrq4 rq4_src rq4 {rsrc}
vrqb4 rqb4_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise4} {vdd} {tre+rise4+tslew} 0 {tre+rise4+period/2} 0 {tre+rise4+period/2+tslew} {vdd} {tre+rise4+period} {vdd} {tre+rise4+period+tslew} 0)
rrqb4 rqb4_src rqb4 {rsrc}
rre4 re_src re4 {rsrc}
rrel4 rel_src rel4 {rsrc}
rdly04 dly0_src dly04 {rsrc}
rdly14 dly1_src dly14 {rsrc}
xbias4 re4 rel4 t4 vbn4 vbp4 vdd vss curkey_delay_bias
xchain4 rq4 rqb4 vbn4 vbp4 dly04 dly14 t4 tb4 vdd vss curkey_delay_chain
xtn4 vss t4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp4 vdd t4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp4 vdd tb4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct4 t4 vss 15f
ctb4 tb4 vss 15f

.param rise5=2.5n
vrq5 rq5_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise5} 0 {tre+rise5+tslew} {vdd} {tre+rise5+period/2} {vdd} {tre+rise5+period/2+tslew} 0 {tre+rise5+period} 0 {tre+rise5+period+tslew} {vdd})
rrq5 rq5_src rq5 {rsrc}
vrqb5 rqb5_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise5} {vdd} {tre+rise5+tslew} 0 {tre+rise5+period/2} 0 {tre+rise5+period/2+tslew} {vdd} {tre+rise5+period} {vdd} {tre+rise5+period+tslew} 0)
rrqb5 rqb5_src rqb5 {rsrc}
rre5 re_src re5 {rsrc}
rrel5 rel_src rel5 {rsrc}
rdly05 dly0_src dly05 {rsrc}
rdly15 dly1_src dly15 {rsrc}
xbias5 re5 rel5 t5 vbn5 vbp5 vdd vss curkey_delay_bias
xchain5 rq5 rqb5 vbn5 vbp5 dly05 dly15 t5 tb5 vdd vss curkey_delay_chain
xtn5 vss t5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp5 vdd t5 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp5 vdd tb5 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct5 t5 vss 15f
ctb5 tb5 vss 15f

.param rise6=3n
vrq6 rq6_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise6} 0 {tre+rise6+tslew} {vdd} {tre+rise6+period/2} {vdd} {tre+rise6+period/2+tslew} 0 {tre+rise6+period} 0 {tre+rise6+period+tslew} {vdd})
rrq6 rq6_src rq6 {rsrc}
vrqb6 rqb6_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise6} {vdd} {tre+rise6+tslew} 0 {tre+rise6+period/2} 0 {tre+rise6+period/2+tslew} {vdd} {tre+rise6+period} {vdd} {tre+rise6+period+tslew} 0)
rrqb6 rqb6_src rqb6 {rsrc}
rre6 re_src re6 {rsrc}
rrel6 rel_src rel6 {rsrc}
rdly06 dly0_src dly06 {rsrc}
rdly16 dly1_src dly16 {rsrc}
xbias6 re6 rel6 t6 vbn6 vbp6 vdd vss curkey_delay_bias
xchain6 rq6 rqb6 vbn6 vbp6 dly06 dly16 t6 tb6 vdd vss curkey_delay_chain
xtn6 vss t6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp6 vdd t6 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp6 vdd tb6 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct6 t6 vss 15f
ctb6 tb6 vss 15f

.param rise7=4n
vrq7 rq7_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise7} 0 {tre+rise7+tslew} {vdd} {tre+rise7+period/2} {vdd} {tre+rise7+period/2+tslew} 0 {tre+rise7+period} 0 {tre+rise7+period+tslew} {vdd})
rrq7 rq7_src rq7 {rsrc}
vrqb7 rqb7_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise7} {vdd} {tre+rise7+tslew} 0 {tre+rise7+period/2} 0 {tre+rise7+period/2+tslew} {vdd} {tre+rise7+period} {vdd} {tre+rise7+period+tslew} 0)
rrqb7 rqb7_src rqb7 {rsrc}
rre7 re_src re7 {rsrc}
rrel7 rel_src rel7 {rsrc}
rdly07 dly0_src dly07 {rsrc}
rdly17 dly1_src dly17 {rsrc}
xbias7 re7 rel7 t7 vbn7 vbp7 vdd vss curkey_delay_bias
xchain7 rq7 rqb7 vbn7 vbp7 dly07 dly17 t7 tb7 vdd vss curkey_delay_chain
xtn7 vss t7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp7 vdd t7 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp7 vdd tb7 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct7 t7 vss 15f
ctb7 tb7 vss 15f

.param rise8=5n
vrq8 rq8_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise8} 0 {tre+rise8+tslew} {vdd} {tre+rise8+period/2} {vdd} {tre+rise8+period/2+tslew} 0 {tre+rise8+period} 0 {tre+rise8+period+tslew} {vdd})
rrq8 rq8_src rq8 {rsrc}
vrqb8 rqb8_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise8} {vdd} {tre+rise8+tslew} 0 {tre+rise8+period/2} 0 {tre+rise8+period/2+tslew} {vdd} {tre+rise8+period} {vdd} {tre+rise8+period+tslew} 0)
rrqb8 rqb8_src rqb8 {rsrc}
rre8 re_src re8 {rsrc}
rrel8 rel_src rel8 {rsrc}
rdly08 dly0_src dly08 {rsrc}
rdly18 dly1_src dly18 {rsrc}
xbias8 re8 rel8 t8 vbn8 vbp8 vdd vss curkey_delay_bias
xchain8 rq8 rqb8 vbn8 vbp8 dly08 dly18 t8 tb8 vdd vss curkey_delay_chain
xtn8 vss t8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp8 vdd t8 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp8 vdd tb8 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct8 t8 vss 15f
ctb8 tb8 vss 15f

.param rise9=6n
vrq9 rq9_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise9} 0 {tre+rise9+tslew} {vdd} {tre+rise9+period/2} {vdd} {tre+rise9+period/2+tslew} 0 {tre+rise9+period} 0 {tre+rise9+period+tslew} {vdd})
rrq9 rq9_src rq9 {rsrc}
vrqb9 rqb9_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise9} {vdd} {tre+rise9+tslew} 0 {tre+rise9+period/2} 0 {tre+rise9+period/2+tslew} {vdd} {tre+rise9+period} {vdd} {tre+rise9+period+tslew} 0)
rrqb9 rqb9_src rqb9 {rsrc}
rre9 re_src re9 {rsrc}
rrel9 rel_src rel9 {rsrc}
rdly09 dly0_src dly09 {rsrc}
rdly19 dly1_src dly19 {rsrc}
xbias9 re9 rel9 t9 vbn9 vbp9 vdd vss curkey_delay_bias
xchain9 rq9 rqb9 vbn9 vbp9 dly09 dly19 t9 tb9 vdd vss curkey_delay_chain
xtn9 vss t9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp9 vdd t9 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp9 vdd tb9 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct9 t9 vss 15f
ctb9 tb9 vss 15f

* T and TB loads above are 32 curkey_lbl gate inputs lumped (M2 and M1 on T, M3 on TB) and 15 fF of wire

.control
option numdgt=6
save v(rq0) v(t0) v(rq1) v(t1) v(rq2) v(t2) v(rq3) v(t3) v(rq4) v(t4) v(rq5) v(t5) v(rq6) v(t6) v(rq7) v(t7) v(rq8) v(t8) v(rq9) v(t9)
let half = vdd/2
tran 5p 22n

* first window after the wake, and the settled one two reads later
meas tran first0 trig v(rq0) val=$&half rise=1 targ v(t0) val=$&half rise=1
meas tran first1 trig v(rq1) val=$&half rise=1 targ v(t1) val=$&half rise=1
meas tran first2 trig v(rq2) val=$&half rise=1 targ v(t2) val=$&half rise=1
meas tran first3 trig v(rq3) val=$&half rise=1 targ v(t3) val=$&half rise=1
meas tran first4 trig v(rq4) val=$&half rise=1 targ v(t4) val=$&half rise=1
meas tran first5 trig v(rq5) val=$&half rise=1 targ v(t5) val=$&half rise=1
meas tran first6 trig v(rq6) val=$&half rise=1 targ v(t6) val=$&half rise=1
meas tran first7 trig v(rq7) val=$&half rise=1 targ v(t7) val=$&half rise=1
meas tran first8 trig v(rq8) val=$&half rise=1 targ v(t8) val=$&half rise=1
meas tran first9 trig v(rq9) val=$&half rise=1 targ v(t9) val=$&half rise=1
meas tran settled trig v(rq9) val=$&half rise=2 targ v(t9) val=$&half rise=2

* the wake ends at the last offset whose window is off by more than 5%
let offset = vector(10)
let error = vector(10)
let offset[0] = 0.8
let error[0] = abs(first0 - settled)/settled
let offset[1] = 1
let error[1] = abs(first1 - settled)/settled
let offset[2] = 1.25
let error[2] = abs(first2 - settled)/settled
let offset[3] = 1.5
let error[3] = abs(first3 - settled)/settled
let offset[4] = 2
let error[4] = abs(first4 - settled)/settled
let offset[5] = 2.5
let error[5] = abs(first5 - settled)/settled
let offset[6] = 3
let error[6] = abs(first6 - settled)/settled
let offset[7] = 4
let error[7] = abs(first7 - settled)/settled
let offset[8] = 5
let error[8] = abs(first8 - settled)/settled
let offset[9] = 6
let error[9] = abs(first9 - settled)/settled
let t_wake_ns = offset[0]
let k = 9
while k > 0
  if error[k-1] > 0.05
    let t_wake_ns = offset[k-1] + (offset[k] - offset[k-1])*(error[k-1] - 0.05)/(error[k-1] - error[k])
    break
  end
  let k = k - 1
end
if error[9] > 0.05
  let t_wake_ns = 1e3
end
let window_ns = settled*1e9
print offset error
echo "window_ns = $&window_ns"
echo "t_wake_ns = $&t_wake_ns"
.endc
.end
