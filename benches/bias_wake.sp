* bias_wake: delay-chain bias start-up from the frozen state, and the bias held off after a write

.param tslew=100p rsrc=1k
.param tre=2n tclkfall=2.2n period=10n
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* both read enables rise with the clock stopped high after a read on both ports
vre re_src 0 pwl(0 0 {tre} 0 {tre+tslew} {vdd})
vrel rel_src 0 {vdd}
vreb reb_src 0 pwl(0 0 {tre} 0 {tre+tslew} {vdd})
vrelb relb_src 0 {vdd}
vwel wel_src 0 0
vdly0 dly0_src 0 {vdd}
vdly1 dly1_src 0 0

* one bias and chain of each port for each delay from read enable to the next rising edge
* Each T and TB carries the gates of its port's 32 curkey_lbl (M2 and M1 on T, M3 on TB) and the wire of
* sixteen drawn columns and the lead-in, as in the model bench: 104.4 and 127.5 fF for port A, 104.9 and
* 121.4 fF for port B.

.param rise0=0.8n
vrq0 rq0_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise0} 0 {tre+rise0+tslew} {vdd} {tre+rise0+period/2} {vdd} {tre+rise0+period/2+tslew} 0 {tre+rise0+period} 0 {tre+rise0+period+tslew} {vdd})
vrqb0 rqb0_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise0} {vdd} {tre+rise0+tslew} 0 {tre+rise0+period/2} 0 {tre+rise0+period/2+tslew} {vdd} {tre+rise0+period} {vdd} {tre+rise0+period+tslew} 0)
rrq0 rq0_src rq0 {rsrc}
rrqb0 rqb0_src rqb0 {rsrc}
rre0 re_src re0 {rsrc}
rrel0 rel_src rel0 {rsrc}
rwel0 wel_src wel0 {rsrc}
rdly00 dly0_src dly00 {rsrc}
rdly10 dly1_src dly10 {rsrc}
xbias0 re0 rel0 wel0 t0 vbn0 vbp0 vdd vss curkey_delay_bias
xchain0 rq0 rqb0 vbn0 vbp0 dly00 dly10 t0 tb0 vdd vss curkey_delay_chain
xt0_n vss t0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt0_p vdd t0 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb0_p vdd tb0 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct0 t0 vss 104.4f
ctb0 tb0 vss 127.5f
rrq_b0 rq0_src rq_b0 {rsrc}
rrqb_b0 rqb0_src rqb_b0 {rsrc}
rreb0 reb_src reb0 {rsrc}
rrelb0 relb_src relb0 {rsrc}
rwel_b0 wel_src wel_b0 {rsrc}
rdly0_b0 dly0_src dly0_b0 {rsrc}
rdly1_b0 dly1_src dly1_b0 {rsrc}
xbias_b0 reb0 relb0 wel_b0 t_b0 vbn_b0 vbp_b0 vdd vss curkey_delay_bias
xchain_b0 rq_b0 rqb_b0 vbn_b0 vbp_b0 dly0_b0 dly1_b0 t_b0 tb_b0 vdd vss curkey_delay_chain
xt_b0_n vss t_b0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt_b0_p vdd t_b0 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb_b0_p vdd tb_b0 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_b0 t_b0 vss 104.9f
ctb_b0 tb_b0 vss 121.4f

.param rise1=1n
vrq1 rq1_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise1} 0 {tre+rise1+tslew} {vdd} {tre+rise1+period/2} {vdd} {tre+rise1+period/2+tslew} 0 {tre+rise1+period} 0 {tre+rise1+period+tslew} {vdd})
vrqb1 rqb1_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise1} {vdd} {tre+rise1+tslew} 0 {tre+rise1+period/2} 0 {tre+rise1+period/2+tslew} {vdd} {tre+rise1+period} {vdd} {tre+rise1+period+tslew} 0)
rrq1 rq1_src rq1 {rsrc}
rrqb1 rqb1_src rqb1 {rsrc}
rre1 re_src re1 {rsrc}
rrel1 rel_src rel1 {rsrc}
rwel1 wel_src wel1 {rsrc}
rdly01 dly0_src dly01 {rsrc}
rdly11 dly1_src dly11 {rsrc}
xbias1 re1 rel1 wel1 t1 vbn1 vbp1 vdd vss curkey_delay_bias
xchain1 rq1 rqb1 vbn1 vbp1 dly01 dly11 t1 tb1 vdd vss curkey_delay_chain
xt1_n vss t1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt1_p vdd t1 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb1_p vdd tb1 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct1 t1 vss 104.4f
ctb1 tb1 vss 127.5f
rrq_b1 rq1_src rq_b1 {rsrc}
rrqb_b1 rqb1_src rqb_b1 {rsrc}
rreb1 reb_src reb1 {rsrc}
rrelb1 relb_src relb1 {rsrc}
rwel_b1 wel_src wel_b1 {rsrc}
rdly0_b1 dly0_src dly0_b1 {rsrc}
rdly1_b1 dly1_src dly1_b1 {rsrc}
xbias_b1 reb1 relb1 wel_b1 t_b1 vbn_b1 vbp_b1 vdd vss curkey_delay_bias
xchain_b1 rq_b1 rqb_b1 vbn_b1 vbp_b1 dly0_b1 dly1_b1 t_b1 tb_b1 vdd vss curkey_delay_chain
xt_b1_n vss t_b1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt_b1_p vdd t_b1 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb_b1_p vdd tb_b1 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_b1 t_b1 vss 104.9f
ctb_b1 tb_b1 vss 121.4f

.param rise2=1.25n
vrq2 rq2_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise2} 0 {tre+rise2+tslew} {vdd} {tre+rise2+period/2} {vdd} {tre+rise2+period/2+tslew} 0 {tre+rise2+period} 0 {tre+rise2+period+tslew} {vdd})
vrqb2 rqb2_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise2} {vdd} {tre+rise2+tslew} 0 {tre+rise2+period/2} 0 {tre+rise2+period/2+tslew} {vdd} {tre+rise2+period} {vdd} {tre+rise2+period+tslew} 0)
rrq2 rq2_src rq2 {rsrc}
rrqb2 rqb2_src rqb2 {rsrc}
rre2 re_src re2 {rsrc}
rrel2 rel_src rel2 {rsrc}
rwel2 wel_src wel2 {rsrc}
rdly02 dly0_src dly02 {rsrc}
rdly12 dly1_src dly12 {rsrc}
xbias2 re2 rel2 wel2 t2 vbn2 vbp2 vdd vss curkey_delay_bias
xchain2 rq2 rqb2 vbn2 vbp2 dly02 dly12 t2 tb2 vdd vss curkey_delay_chain
xt2_n vss t2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt2_p vdd t2 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb2_p vdd tb2 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct2 t2 vss 104.4f
ctb2 tb2 vss 127.5f
rrq_b2 rq2_src rq_b2 {rsrc}
rrqb_b2 rqb2_src rqb_b2 {rsrc}
rreb2 reb_src reb2 {rsrc}
rrelb2 relb_src relb2 {rsrc}
rwel_b2 wel_src wel_b2 {rsrc}
rdly0_b2 dly0_src dly0_b2 {rsrc}
rdly1_b2 dly1_src dly1_b2 {rsrc}
xbias_b2 reb2 relb2 wel_b2 t_b2 vbn_b2 vbp_b2 vdd vss curkey_delay_bias
xchain_b2 rq_b2 rqb_b2 vbn_b2 vbp_b2 dly0_b2 dly1_b2 t_b2 tb_b2 vdd vss curkey_delay_chain
xt_b2_n vss t_b2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt_b2_p vdd t_b2 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb_b2_p vdd tb_b2 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_b2 t_b2 vss 104.9f
ctb_b2 tb_b2 vss 121.4f

.param rise3=1.5n
vrq3 rq3_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise3} 0 {tre+rise3+tslew} {vdd} {tre+rise3+period/2} {vdd} {tre+rise3+period/2+tslew} 0 {tre+rise3+period} 0 {tre+rise3+period+tslew} {vdd})
vrqb3 rqb3_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise3} {vdd} {tre+rise3+tslew} 0 {tre+rise3+period/2} 0 {tre+rise3+period/2+tslew} {vdd} {tre+rise3+period} {vdd} {tre+rise3+period+tslew} 0)
rrq3 rq3_src rq3 {rsrc}
rrqb3 rqb3_src rqb3 {rsrc}
rre3 re_src re3 {rsrc}
rrel3 rel_src rel3 {rsrc}
rwel3 wel_src wel3 {rsrc}
rdly03 dly0_src dly03 {rsrc}
rdly13 dly1_src dly13 {rsrc}
xbias3 re3 rel3 wel3 t3 vbn3 vbp3 vdd vss curkey_delay_bias
xchain3 rq3 rqb3 vbn3 vbp3 dly03 dly13 t3 tb3 vdd vss curkey_delay_chain
xt3_n vss t3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt3_p vdd t3 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb3_p vdd tb3 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct3 t3 vss 104.4f
ctb3 tb3 vss 127.5f
rrq_b3 rq3_src rq_b3 {rsrc}
rrqb_b3 rqb3_src rqb_b3 {rsrc}
rreb3 reb_src reb3 {rsrc}
rrelb3 relb_src relb3 {rsrc}
rwel_b3 wel_src wel_b3 {rsrc}
rdly0_b3 dly0_src dly0_b3 {rsrc}
rdly1_b3 dly1_src dly1_b3 {rsrc}
xbias_b3 reb3 relb3 wel_b3 t_b3 vbn_b3 vbp_b3 vdd vss curkey_delay_bias
xchain_b3 rq_b3 rqb_b3 vbn_b3 vbp_b3 dly0_b3 dly1_b3 t_b3 tb_b3 vdd vss curkey_delay_chain
xt_b3_n vss t_b3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt_b3_p vdd t_b3 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb_b3_p vdd tb_b3 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_b3 t_b3 vss 104.9f
ctb_b3 tb_b3 vss 121.4f

.param rise4=2n
vrq4 rq4_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise4} 0 {tre+rise4+tslew} {vdd} {tre+rise4+period/2} {vdd} {tre+rise4+period/2+tslew} 0 {tre+rise4+period} 0 {tre+rise4+period+tslew} {vdd})
vrqb4 rqb4_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise4} {vdd} {tre+rise4+tslew} 0 {tre+rise4+period/2} 0 {tre+rise4+period/2+tslew} {vdd} {tre+rise4+period} {vdd} {tre+rise4+period+tslew} 0)
rrq4 rq4_src rq4 {rsrc}
rrqb4 rqb4_src rqb4 {rsrc}
rre4 re_src re4 {rsrc}
rrel4 rel_src rel4 {rsrc}
rwel4 wel_src wel4 {rsrc}
rdly04 dly0_src dly04 {rsrc}
rdly14 dly1_src dly14 {rsrc}
xbias4 re4 rel4 wel4 t4 vbn4 vbp4 vdd vss curkey_delay_bias
xchain4 rq4 rqb4 vbn4 vbp4 dly04 dly14 t4 tb4 vdd vss curkey_delay_chain
xt4_n vss t4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt4_p vdd t4 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb4_p vdd tb4 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct4 t4 vss 104.4f
ctb4 tb4 vss 127.5f
rrq_b4 rq4_src rq_b4 {rsrc}
rrqb_b4 rqb4_src rqb_b4 {rsrc}
rreb4 reb_src reb4 {rsrc}
rrelb4 relb_src relb4 {rsrc}
rwel_b4 wel_src wel_b4 {rsrc}
rdly0_b4 dly0_src dly0_b4 {rsrc}
rdly1_b4 dly1_src dly1_b4 {rsrc}
xbias_b4 reb4 relb4 wel_b4 t_b4 vbn_b4 vbp_b4 vdd vss curkey_delay_bias
xchain_b4 rq_b4 rqb_b4 vbn_b4 vbp_b4 dly0_b4 dly1_b4 t_b4 tb_b4 vdd vss curkey_delay_chain
xt_b4_n vss t_b4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt_b4_p vdd t_b4 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb_b4_p vdd tb_b4 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_b4 t_b4 vss 104.9f
ctb_b4 tb_b4 vss 121.4f

.param rise5=2.5n
vrq5 rq5_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise5} 0 {tre+rise5+tslew} {vdd} {tre+rise5+period/2} {vdd} {tre+rise5+period/2+tslew} 0 {tre+rise5+period} 0 {tre+rise5+period+tslew} {vdd})
vrqb5 rqb5_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise5} {vdd} {tre+rise5+tslew} 0 {tre+rise5+period/2} 0 {tre+rise5+period/2+tslew} {vdd} {tre+rise5+period} {vdd} {tre+rise5+period+tslew} 0)
rrq5 rq5_src rq5 {rsrc}
rrqb5 rqb5_src rqb5 {rsrc}
rre5 re_src re5 {rsrc}
rrel5 rel_src rel5 {rsrc}
rwel5 wel_src wel5 {rsrc}
rdly05 dly0_src dly05 {rsrc}
rdly15 dly1_src dly15 {rsrc}
xbias5 re5 rel5 wel5 t5 vbn5 vbp5 vdd vss curkey_delay_bias
xchain5 rq5 rqb5 vbn5 vbp5 dly05 dly15 t5 tb5 vdd vss curkey_delay_chain
xt5_n vss t5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt5_p vdd t5 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb5_p vdd tb5 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct5 t5 vss 104.4f
ctb5 tb5 vss 127.5f
rrq_b5 rq5_src rq_b5 {rsrc}
rrqb_b5 rqb5_src rqb_b5 {rsrc}
rreb5 reb_src reb5 {rsrc}
rrelb5 relb_src relb5 {rsrc}
rwel_b5 wel_src wel_b5 {rsrc}
rdly0_b5 dly0_src dly0_b5 {rsrc}
rdly1_b5 dly1_src dly1_b5 {rsrc}
xbias_b5 reb5 relb5 wel_b5 t_b5 vbn_b5 vbp_b5 vdd vss curkey_delay_bias
xchain_b5 rq_b5 rqb_b5 vbn_b5 vbp_b5 dly0_b5 dly1_b5 t_b5 tb_b5 vdd vss curkey_delay_chain
xt_b5_n vss t_b5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt_b5_p vdd t_b5 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb_b5_p vdd tb_b5 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_b5 t_b5 vss 104.9f
ctb_b5 tb_b5 vss 121.4f

.param rise6=3n
vrq6 rq6_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise6} 0 {tre+rise6+tslew} {vdd} {tre+rise6+period/2} {vdd} {tre+rise6+period/2+tslew} 0 {tre+rise6+period} 0 {tre+rise6+period+tslew} {vdd})
vrqb6 rqb6_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise6} {vdd} {tre+rise6+tslew} 0 {tre+rise6+period/2} 0 {tre+rise6+period/2+tslew} {vdd} {tre+rise6+period} {vdd} {tre+rise6+period+tslew} 0)
rrq6 rq6_src rq6 {rsrc}
rrqb6 rqb6_src rqb6 {rsrc}
rre6 re_src re6 {rsrc}
rrel6 rel_src rel6 {rsrc}
rwel6 wel_src wel6 {rsrc}
rdly06 dly0_src dly06 {rsrc}
rdly16 dly1_src dly16 {rsrc}
xbias6 re6 rel6 wel6 t6 vbn6 vbp6 vdd vss curkey_delay_bias
xchain6 rq6 rqb6 vbn6 vbp6 dly06 dly16 t6 tb6 vdd vss curkey_delay_chain
xt6_n vss t6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt6_p vdd t6 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb6_p vdd tb6 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct6 t6 vss 104.4f
ctb6 tb6 vss 127.5f
rrq_b6 rq6_src rq_b6 {rsrc}
rrqb_b6 rqb6_src rqb_b6 {rsrc}
rreb6 reb_src reb6 {rsrc}
rrelb6 relb_src relb6 {rsrc}
rwel_b6 wel_src wel_b6 {rsrc}
rdly0_b6 dly0_src dly0_b6 {rsrc}
rdly1_b6 dly1_src dly1_b6 {rsrc}
xbias_b6 reb6 relb6 wel_b6 t_b6 vbn_b6 vbp_b6 vdd vss curkey_delay_bias
xchain_b6 rq_b6 rqb_b6 vbn_b6 vbp_b6 dly0_b6 dly1_b6 t_b6 tb_b6 vdd vss curkey_delay_chain
xt_b6_n vss t_b6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt_b6_p vdd t_b6 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb_b6_p vdd tb_b6 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_b6 t_b6 vss 104.9f
ctb_b6 tb_b6 vss 121.4f

.param rise7=4n
vrq7 rq7_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise7} 0 {tre+rise7+tslew} {vdd} {tre+rise7+period/2} {vdd} {tre+rise7+period/2+tslew} 0 {tre+rise7+period} 0 {tre+rise7+period+tslew} {vdd})
vrqb7 rqb7_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise7} {vdd} {tre+rise7+tslew} 0 {tre+rise7+period/2} 0 {tre+rise7+period/2+tslew} {vdd} {tre+rise7+period} {vdd} {tre+rise7+period+tslew} 0)
rrq7 rq7_src rq7 {rsrc}
rrqb7 rqb7_src rqb7 {rsrc}
rre7 re_src re7 {rsrc}
rrel7 rel_src rel7 {rsrc}
rwel7 wel_src wel7 {rsrc}
rdly07 dly0_src dly07 {rsrc}
rdly17 dly1_src dly17 {rsrc}
xbias7 re7 rel7 wel7 t7 vbn7 vbp7 vdd vss curkey_delay_bias
xchain7 rq7 rqb7 vbn7 vbp7 dly07 dly17 t7 tb7 vdd vss curkey_delay_chain
xt7_n vss t7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt7_p vdd t7 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb7_p vdd tb7 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct7 t7 vss 104.4f
ctb7 tb7 vss 127.5f
rrq_b7 rq7_src rq_b7 {rsrc}
rrqb_b7 rqb7_src rqb_b7 {rsrc}
rreb7 reb_src reb7 {rsrc}
rrelb7 relb_src relb7 {rsrc}
rwel_b7 wel_src wel_b7 {rsrc}
rdly0_b7 dly0_src dly0_b7 {rsrc}
rdly1_b7 dly1_src dly1_b7 {rsrc}
xbias_b7 reb7 relb7 wel_b7 t_b7 vbn_b7 vbp_b7 vdd vss curkey_delay_bias
xchain_b7 rq_b7 rqb_b7 vbn_b7 vbp_b7 dly0_b7 dly1_b7 t_b7 tb_b7 vdd vss curkey_delay_chain
xt_b7_n vss t_b7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt_b7_p vdd t_b7 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb_b7_p vdd tb_b7 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_b7 t_b7 vss 104.9f
ctb_b7 tb_b7 vss 121.4f

.param rise8=5n
vrq8 rq8_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise8} 0 {tre+rise8+tslew} {vdd} {tre+rise8+period/2} {vdd} {tre+rise8+period/2+tslew} 0 {tre+rise8+period} 0 {tre+rise8+period+tslew} {vdd})
vrqb8 rqb8_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise8} {vdd} {tre+rise8+tslew} 0 {tre+rise8+period/2} 0 {tre+rise8+period/2+tslew} {vdd} {tre+rise8+period} {vdd} {tre+rise8+period+tslew} 0)
rrq8 rq8_src rq8 {rsrc}
rrqb8 rqb8_src rqb8 {rsrc}
rre8 re_src re8 {rsrc}
rrel8 rel_src rel8 {rsrc}
rwel8 wel_src wel8 {rsrc}
rdly08 dly0_src dly08 {rsrc}
rdly18 dly1_src dly18 {rsrc}
xbias8 re8 rel8 wel8 t8 vbn8 vbp8 vdd vss curkey_delay_bias
xchain8 rq8 rqb8 vbn8 vbp8 dly08 dly18 t8 tb8 vdd vss curkey_delay_chain
xt8_n vss t8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt8_p vdd t8 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb8_p vdd tb8 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct8 t8 vss 104.4f
ctb8 tb8 vss 127.5f
rrq_b8 rq8_src rq_b8 {rsrc}
rrqb_b8 rqb8_src rqb_b8 {rsrc}
rreb8 reb_src reb8 {rsrc}
rrelb8 relb_src relb8 {rsrc}
rwel_b8 wel_src wel_b8 {rsrc}
rdly0_b8 dly0_src dly0_b8 {rsrc}
rdly1_b8 dly1_src dly1_b8 {rsrc}
xbias_b8 reb8 relb8 wel_b8 t_b8 vbn_b8 vbp_b8 vdd vss curkey_delay_bias
xchain_b8 rq_b8 rqb_b8 vbn_b8 vbp_b8 dly0_b8 dly1_b8 t_b8 tb_b8 vdd vss curkey_delay_chain
xt_b8_n vss t_b8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt_b8_p vdd t_b8 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb_b8_p vdd tb_b8 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_b8 t_b8 vss 104.9f
ctb_b8 tb_b8 vss 121.4f

.param rise9=6n
vrq9 rq9_src 0 pwl(0 {vdd} {tclkfall} {vdd} {tclkfall+tslew} 0 {tre+rise9} 0 {tre+rise9+tslew} {vdd} {tre+rise9+period/2} {vdd} {tre+rise9+period/2+tslew} 0 {tre+rise9+period} 0 {tre+rise9+period+tslew} {vdd})
vrqb9 rqb9_src 0 pwl(0 0 {tclkfall} 0 {tclkfall+tslew} {vdd} {tre+rise9} {vdd} {tre+rise9+tslew} 0 {tre+rise9+period/2} 0 {tre+rise9+period/2+tslew} {vdd} {tre+rise9+period} {vdd} {tre+rise9+period+tslew} 0)
rrq9 rq9_src rq9 {rsrc}
rrqb9 rqb9_src rqb9 {rsrc}
rre9 re_src re9 {rsrc}
rrel9 rel_src rel9 {rsrc}
rwel9 wel_src wel9 {rsrc}
rdly09 dly0_src dly09 {rsrc}
rdly19 dly1_src dly19 {rsrc}
xbias9 re9 rel9 wel9 t9 vbn9 vbp9 vdd vss curkey_delay_bias
xchain9 rq9 rqb9 vbn9 vbp9 dly09 dly19 t9 tb9 vdd vss curkey_delay_chain
xt9_n vss t9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt9_p vdd t9 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb9_p vdd tb9 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct9 t9 vss 104.4f
ctb9 tb9 vss 127.5f
rrq_b9 rq9_src rq_b9 {rsrc}
rrqb_b9 rqb9_src rqb_b9 {rsrc}
rreb9 reb_src reb9 {rsrc}
rrelb9 relb_src relb9 {rsrc}
rwel_b9 wel_src wel_b9 {rsrc}
rdly0_b9 dly0_src dly0_b9 {rsrc}
rdly1_b9 dly1_src dly1_b9 {rsrc}
xbias_b9 reb9 relb9 wel_b9 t_b9 vbn_b9 vbp_b9 vdd vss curkey_delay_bias
xchain_b9 rq_b9 rqb_b9 vbn_b9 vbp_b9 dly0_b9 dly1_b9 t_b9 tb_b9 vdd vss curkey_delay_chain
xt_b9_n vss t_b9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt_b9_p vdd t_b9 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb_b9_p vdd tb_b9 vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_b9 t_b9 vss 104.9f
ctb_b9 tb_b9 vss 121.4f

* the state after a write with RE high and the clock stopped high: RE low, the read enable and the
* write latched, T low because the write never raised RQ. The bias has its own supply to read its current.
vbias_supply vdd_after_write 0 {vdd}
rre_after_write vss re_after_write {rsrc}
rrel_after_write rel_src rel_after_write {rsrc}
vwel_after_write wel_after_write_src 0 {vdd}
rwel_after_write wel_after_write_src wel_after_write {rsrc}
rrq_after_write vss rq_after_write {rsrc}
vrqb_after_write rqb_after_write_src 0 {vdd}
rrqb_after_write rqb_after_write_src rqb_after_write {rsrc}
rdly0_after_write dly0_src dly0_after_write {rsrc}
rdly1_after_write dly1_src dly1_after_write {rsrc}
xbias_after_write re_after_write rel_after_write wel_after_write t_after_write vbn_after_write vbp_after_write vdd_after_write vss curkey_delay_bias
xchain_after_write rq_after_write rqb_after_write vbn_after_write vbp_after_write dly0_after_write dly1_after_write t_after_write tb_after_write vdd vss curkey_delay_chain
xt_after_write_n vss t_after_write vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xt_after_write_p vdd t_after_write vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtb_after_write_p vdd tb_after_write vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_after_write t_after_write vss 104.4f
ctb_after_write tb_after_write vss 127.5f


.control
option numdgt=6
save v(rq0) v(t0) v(rq_b0) v(t_b0) v(rq1) v(t1) v(rq_b1) v(t_b1) v(rq2) v(t2) v(rq_b2) v(t_b2) v(rq3) v(t3) v(rq_b3) v(t_b3) v(rq4) v(t4) v(rq_b4) v(t_b4) v(rq5) v(t5) v(rq_b5) v(t_b5) v(rq6) v(t6) v(rq_b6) v(t_b6) v(rq7) v(t7) v(rq_b7) v(t_b7) v(rq8) v(t8) v(rq_b8) v(t_b8) v(rq9) v(t9) v(rq_b9) v(t_b9) i(vbias_supply) v(t_after_write)
let half = vdd/2
* Steps of at most 25 ps, since without a cap the print step bounds every step. The run ends about 1 ns
* after the last copy's second window closes at ss_cold (19.5 ns).
tran 5p 20.5n 0 25p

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
meas tran first_b0 trig v(rq_b0) val=$&half rise=1 targ v(t_b0) val=$&half rise=1
meas tran first_b1 trig v(rq_b1) val=$&half rise=1 targ v(t_b1) val=$&half rise=1
meas tran first_b2 trig v(rq_b2) val=$&half rise=1 targ v(t_b2) val=$&half rise=1
meas tran first_b3 trig v(rq_b3) val=$&half rise=1 targ v(t_b3) val=$&half rise=1
meas tran first_b4 trig v(rq_b4) val=$&half rise=1 targ v(t_b4) val=$&half rise=1
meas tran first_b5 trig v(rq_b5) val=$&half rise=1 targ v(t_b5) val=$&half rise=1
meas tran first_b6 trig v(rq_b6) val=$&half rise=1 targ v(t_b6) val=$&half rise=1
meas tran first_b7 trig v(rq_b7) val=$&half rise=1 targ v(t_b7) val=$&half rise=1
meas tran first_b8 trig v(rq_b8) val=$&half rise=1 targ v(t_b8) val=$&half rise=1
meas tran first_b9 trig v(rq_b9) val=$&half rise=1 targ v(t_b9) val=$&half rise=1
meas tran settled_b trig v(rq_b9) val=$&half rise=2 targ v(t_b9) val=$&half rise=2

* bias current after the write, from the last nanosecond
meas tran after_write_current avg i(vbias_supply) from=19.5n to=20.5n
meas tran t_after_write_max max v(t_after_write) from=19.5n to=20.5n

* the wake of each port ends at the last offset whose window is off by more than 5%
let offset = vector(10)
let offset[0] = 0.8
let offset[1] = 1
let offset[2] = 1.25
let offset[3] = 1.5
let offset[4] = 2
let offset[5] = 2.5
let offset[6] = 3
let offset[7] = 4
let offset[8] = 5
let offset[9] = 6

let error = vector(10)
let error[0] = abs(first0 - settled)/settled
let error[1] = abs(first1 - settled)/settled
let error[2] = abs(first2 - settled)/settled
let error[3] = abs(first3 - settled)/settled
let error[4] = abs(first4 - settled)/settled
let error[5] = abs(first5 - settled)/settled
let error[6] = abs(first6 - settled)/settled
let error[7] = abs(first7 - settled)/settled
let error[8] = abs(first8 - settled)/settled
let error[9] = abs(first9 - settled)/settled
let t_wake_a_ns = offset[0]
let k = 9
while k > 0
  if error[k-1] > 0.05
    let t_wake_a_ns = offset[k-1] + (offset[k] - offset[k-1])*(error[k-1] - 0.05)/(error[k-1] - error[k])
    break
  end
  let k = k - 1
end
if error[9] > 0.05
  let t_wake_a_ns = 1e3
end

let error_b = vector(10)
let error_b[0] = abs(first_b0 - settled_b)/settled_b
let error_b[1] = abs(first_b1 - settled_b)/settled_b
let error_b[2] = abs(first_b2 - settled_b)/settled_b
let error_b[3] = abs(first_b3 - settled_b)/settled_b
let error_b[4] = abs(first_b4 - settled_b)/settled_b
let error_b[5] = abs(first_b5 - settled_b)/settled_b
let error_b[6] = abs(first_b6 - settled_b)/settled_b
let error_b[7] = abs(first_b7 - settled_b)/settled_b
let error_b[8] = abs(first_b8 - settled_b)/settled_b
let error_b[9] = abs(first_b9 - settled_b)/settled_b
let t_wake_b_ns = offset[0]
let k = 9
while k > 0
  if error_b[k-1] > 0.05
    let t_wake_b_ns = offset[k-1] + (offset[k] - offset[k-1])*(error_b[k-1] - 0.05)/(error_b[k-1] - error_b[k])
    break
  end
  let k = k - 1
end
if error_b[9] > 0.05
  let t_wake_b_ns = 1e3
end

let t_wake_ns = t_wake_a_ns
if t_wake_b_ns > t_wake_a_ns
  let t_wake_ns = t_wake_b_ns
end
let window_ns = settled*1e9
let window_b_ns = settled_b*1e9
let bias_after_write_ua = -after_write_current*1e6
let t_after_write_mv = t_after_write_max*1e3
print offset error error_b
echo "window_ns = $&window_ns"
echo "window_b_ns = $&window_b_ns"
echo "t_wake_a_ns = $&t_wake_a_ns"
echo "t_wake_b_ns = $&t_wake_b_ns"
echo "t_wake_ns = $&t_wake_ns"
echo "bias_after_write_ua = $&bias_after_write_ua"
echo "t_after_write_mv = $&t_after_write_mv"
rusage all
.endc
.end
