* periphery: clocking, decoder and keeper timing with their loads

.param tslew=100p rsrc=1k period=10n setup=1.5n
.param edge1=5n edge2=15n edge3=25n edge4=35n
.csparam vdd={vdd}
.csparam edge2={edge2} edge3={edge3} edge4={edge4} setup={setup}

vdd vdd 0 {vdd}
vss vss 0 0

* clock at 100 MHz, first rising edge at 5 ns
vclk clk_src 0 pulse(0 {vdd} {edge1} {tslew} {tslew} {period/2-tslew} {period})
rclk clk_src clk {rsrc}

* latched inputs, port A: read word 15, read word 0, write word 5, read word 15
* port B: read word 0, read word 15, held through the write, idle in the last cycle
vrel rel_src 0 {vdd}
vwel wel_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} 0 {edge2-setup} 0 {edge2-setup+tslew} 0 {edge3-setup} 0 {edge3-setup+tslew} {vdd} {edge4-setup} {vdd} {edge4-setup+tslew} 0)
va0 a0_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} {vdd} {edge2-setup} {vdd} {edge2-setup+tslew} 0 {edge3-setup} 0 {edge3-setup+tslew} {vdd} {edge4-setup} {vdd} {edge4-setup+tslew} {vdd})
va1 a1_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} {vdd} {edge2-setup} {vdd} {edge2-setup+tslew} 0 {edge3-setup} 0 {edge3-setup+tslew} 0 {edge4-setup} 0 {edge4-setup+tslew} {vdd})
va2 a2_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} {vdd} {edge2-setup} {vdd} {edge2-setup+tslew} 0 {edge3-setup} 0 {edge3-setup+tslew} {vdd} {edge4-setup} {vdd} {edge4-setup+tslew} {vdd})
va3 a3_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} {vdd} {edge2-setup} {vdd} {edge2-setup+tslew} 0 {edge3-setup} 0 {edge3-setup+tslew} 0 {edge4-setup} 0 {edge4-setup+tslew} {vdd})
vre re_src 0 {vdd}
vrelb relb_src 0 pwl(0 {vdd} {edge1-setup} {vdd} {edge1-setup+tslew} {vdd} {edge2-setup} {vdd} {edge2-setup+tslew} {vdd} {edge3-setup} {vdd} {edge3-setup+tslew} {vdd} {edge4-setup} {vdd} {edge4-setup+tslew} 0)
vreb reb_src 0 pwl(0 {vdd} {edge1-setup} {vdd} {edge1-setup+tslew} {vdd} {edge2-setup} {vdd} {edge2-setup+tslew} {vdd} {edge3-setup} {vdd} {edge3-setup+tslew} {vdd} {edge4-setup} {vdd} {edge4-setup+tslew} 0)
vab0 ab0_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} 0 {edge2-setup} 0 {edge2-setup+tslew} {vdd} {edge3-setup} {vdd} {edge3-setup+tslew} {vdd} {edge4-setup} {vdd} {edge4-setup+tslew} {vdd})
vab1 ab1_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} 0 {edge2-setup} 0 {edge2-setup+tslew} {vdd} {edge3-setup} {vdd} {edge3-setup+tslew} {vdd} {edge4-setup} {vdd} {edge4-setup+tslew} {vdd})
vab2 ab2_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} 0 {edge2-setup} 0 {edge2-setup+tslew} {vdd} {edge3-setup} {vdd} {edge3-setup+tslew} {vdd} {edge4-setup} {vdd} {edge4-setup+tslew} {vdd})
vab3 ab3_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} 0 {edge2-setup} 0 {edge2-setup+tslew} {vdd} {edge3-setup} {vdd} {edge3-setup+tslew} {vdd} {edge4-setup} {vdd} {edge4-setup+tslew} {vdd})
vdly0 dly0_src 0 {vdd}
vdly1 dly1_src 0 0
rrel rel_src rel {rsrc}
rwel wel_src wel {rsrc}
ra0 a0_src a0 {rsrc}
ra1 a1_src a1 {rsrc}
ra2 a2_src a2 {rsrc}
ra3 a3_src a3 {rsrc}
rre re_src re {rsrc}
rrelb relb_src relb {rsrc}
rreb reb_src reb {rsrc}
rab0 ab0_src ab0 {rsrc}
rab1 ab1_src ab1 {rsrc}
rab2 ab2_src ab2 {rsrc}
rab3 ab3_src ab3 {rsrc}
rdly0 dly0_src dly0 {rsrc}
rdly1 dly1_src dly1 {rsrc}

xprecharge clk rel wel rq wq relb rq_b preb le rclk wclk wdrv open preb_b le_b rclk_b vdd vss curkey_precharge_gen
xdecoder a0 a1 a2 a3 rclk wclk rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rq rqb wq vdd vss curkey_decoder
xbias re rel wel t vbn vbp vdd vss curkey_delay_bias
xchain rq rqb vbn vbp dly0 dly1 t tb vdd vss curkey_delay_chain
xdecoder_b ab0 ab1 ab2 ab3 rclk_b rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 rq_b rqb_b vdd vss curkey_read_decoder
xbias_b reb relb wel t_b vbn_b vbp_b vdd vss curkey_delay_bias
xchain_b rq_b rqb_b vbn_b vbp_b dly0 dly1 t_b tb_b vdd vss curkey_delay_chain

* word lines: 16 read word gates or 32 write access gates, and the wire of 16 drawn columns and the lead-in
xrwlgate0 vss rwl0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl0 rwl0 vss 44.9f
xrwlgate1 vss rwl1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl1 rwl1 vss 44.9f
xrwlgate2 vss rwl2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl2 rwl2 vss 44.9f
xrwlgate3 vss rwl3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl3 rwl3 vss 44.9f
xrwlgate4 vss rwl4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl4 rwl4 vss 44.9f
xrwlgate5 vss rwl5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl5 rwl5 vss 44.9f
xrwlgate6 vss rwl6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl6 rwl6 vss 44.9f
xrwlgate7 vss rwl7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl7 rwl7 vss 44.9f
xrwlgate8 vss rwl8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl8 rwl8 vss 44.9f
xrwlgate9 vss rwl9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl9 rwl9 vss 44.9f
xrwlgate10 vss rwl10 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl10 rwl10 vss 44.9f
xrwlgate11 vss rwl11 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl11 rwl11 vss 44.9f
xrwlgate12 vss rwl12 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl12 rwl12 vss 44.9f
xrwlgate13 vss rwl13 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl13 rwl13 vss 44.9f
xrwlgate14 vss rwl14 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl14 rwl14 vss 44.9f
xrwlgate15 vss rwl15 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl15 rwl15 vss 44.9f
xrwlbgate0 vss rwlb0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb0 rwlb0 vss 40.8f
xrwlbgate1 vss rwlb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb1 rwlb1 vss 40.8f
xrwlbgate2 vss rwlb2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb2 rwlb2 vss 40.8f
xrwlbgate3 vss rwlb3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb3 rwlb3 vss 40.8f
xrwlbgate4 vss rwlb4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb4 rwlb4 vss 40.8f
xrwlbgate5 vss rwlb5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb5 rwlb5 vss 40.8f
xrwlbgate6 vss rwlb6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb6 rwlb6 vss 40.8f
xrwlbgate7 vss rwlb7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb7 rwlb7 vss 40.8f
xrwlbgate8 vss rwlb8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb8 rwlb8 vss 40.8f
xrwlbgate9 vss rwlb9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb9 rwlb9 vss 40.8f
xrwlbgate10 vss rwlb10 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb10 rwlb10 vss 40.8f
xrwlbgate11 vss rwlb11 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb11 rwlb11 vss 40.8f
xrwlbgate12 vss rwlb12 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb12 rwlb12 vss 40.8f
xrwlbgate13 vss rwlb13 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb13 rwlb13 vss 40.8f
xrwlbgate14 vss rwlb14 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb14 rwlb14 vss 40.8f
xrwlbgate15 vss rwlb15 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb15 rwlb15 vss 40.8f
xwwlgate0 vss wwl0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl0 wwl0 vss 42.3f
xwwlgate1 vss wwl1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl1 wwl1 vss 42.3f
xwwlgate2 vss wwl2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl2 wwl2 vss 42.3f
xwwlgate3 vss wwl3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl3 wwl3 vss 42.3f
xwwlgate4 vss wwl4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl4 wwl4 vss 42.3f
xwwlgate5 vss wwl5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl5 wwl5 vss 42.3f
xwwlgate6 vss wwl6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl6 wwl6 vss 42.3f
xwwlgate7 vss wwl7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl7 wwl7 vss 42.3f
xwwlgate8 vss wwl8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl8 wwl8 vss 42.3f
xwwlgate9 vss wwl9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl9 wwl9 vss 42.3f
xwwlgate10 vss wwl10 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl10 wwl10 vss 42.3f
xwwlgate11 vss wwl11 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl11 wwl11 vss 42.3f
xwwlgate12 vss wwl12 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl12 wwl12 vss 42.3f
xwwlgate13 vss wwl13 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl13 wwl13 vss 42.3f
xwwlgate14 vss wwl14 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl14 wwl14 vss 42.3f
xwwlgate15 vss wwl15 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl15 wwl15 vss 42.3f

* 32 precharge gates of curkey_lbl and the wire of 16 drawn columns and the lead-in, for each port
xprebgate vdd preb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=26.88 nf=1 ad=7.8 as=7.8 pd=54.34 ps=54.34
cpreb preb vss 119.0f
xprebgate_b vdd preb_b vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=26.88 nf=1 ad=7.8 as=7.8 pd=54.34 ps=54.34
cpreb_b preb_b vss 117.3f

* T and TB: 32 curkey_lbl inputs each and the wire of 16 drawn columns and the lead-in, for each port
xtn vss t vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp vdd t vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp vdd tb vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct t vss 104.4f
ctb tb vss 127.5f
xtn_b vss t_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp_b vdd t_b vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp_b vdd tb_b vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_b t_b vss 104.9f
ctb_b tb_b vss 121.4f

* estimated inputs: 16 latch enables for each port, 16 write drivers, the input latches, with their wires
* OPEN keeps the 22 latch gates of the first cut (11 um), more than the inverter and three enable
* latches that it now drives.
xlen vss le vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlep vdd le vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cle le vss 15f
xlen_b vss le_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlep_b vdd le_b vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cle_b le_b vss 15f
xwdrvn vss wdrv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwdrvp vdd wdrv vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwdrv wdrv vss 15f
xopenn vss open vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xopenp vdd open vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
copen open vss 10f

.control
option numdgt=6
save v(clk) v(rq) v(rqb) v(t) v(tb) v(preb) v(open) v(wq) v(wdrv) v(le) v(rq_b) v(t_b) v(preb_b) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(rwlb0) v(rwlb1) v(rwlb2) v(rwlb3) v(rwlb4) v(rwlb5) v(rwlb6) v(rwlb7) v(rwlb8) v(rwlb9) v(rwlb10) v(rwlb11) v(rwlb12) v(rwlb13) v(rwlb14) v(rwlb15)
let half = vdd/2
* at most 30 ps a step, since without a cap the print step bounds every step
tran 5p 43n 0 30p

* read of word 15
meas tran clk1 when v(clk)=$&half rise=1
meas tran rwl15_rise when v(rwl15)=$&half rise=1
meas tran rwl15_fall when v(rwl15)=$&half fall=1
meas tran preb_rise when v(preb)=$&half rise=1
meas tran preb_fall when v(preb)=$&half fall=1
meas tran rq_rise when v(rq)=$&half rise=1
meas tran t_rise when v(t)=$&half rise=1
meas tran tb_fall when v(tb)=$&half fall=1
meas tran open_fall when v(open)=$&half fall=1

* read of word 0 and write of word 5
meas tran clk2 when v(clk)=$&half rise=2
meas tran rwl0_rise when v(rwl0)=$&half rise=1
meas tran clk3 when v(clk)=$&half rise=3
meas tran wwl5_rise when v(wwl5)=$&half rise=1
meas tran wwl5_fall when v(wwl5)=$&half fall=1
meas tran wdrv_fall when v(wdrv)=$&half fall=1

* port B: word 0 beside port A's word 15, then word 15 beside word 0
meas tran rwlb0_rise when v(rwlb0)=$&half rise=1
meas tran rwlb0_fall when v(rwlb0)=$&half fall=1
meas tran rwlb15_rise when v(rwlb15)=$&half rise=1
meas tran rwlb15_fall when v(rwlb15)=$&half fall=1
meas tran preb_b_rise1 when v(preb_b)=$&half rise=1
meas tran preb_b_fall1 when v(preb_b)=$&half fall=1
meas tran preb_b_rise2 when v(preb_b)=$&half rise=2
meas tran preb_b_fall2 when v(preb_b)=$&half fall=2
meas tran rq_b_rise when v(rq_b)=$&half rise=1
meas tran t_b_rise when v(t_b)=$&half rise=1

* port B idle while port A reads word 15 again
let split3 = edge4 - setup
meas tran preb_b_idle_max max v(preb_b) from=$&split3 to=43n
meas tran preb_b_idle_min min v(preb_b) from=$&split3 to=43n

* highest unselected word line
let split1 = edge2 - setup
let split2 = edge3 - setup
meas tran rwl0_max_a max v(rwl0) from=0 to=$&split1
meas tran rwl0_max_b max v(rwl0) from=$&split2 to=43n
let rwl0_max = rwl0_max_a
if rwl0_max_b > rwl0_max_a
  let rwl0_max = rwl0_max_b
end
meas tran rwl1_max max v(rwl1)
meas tran rwl2_max max v(rwl2)
meas tran rwl3_max max v(rwl3)
meas tran rwl4_max max v(rwl4)
meas tran rwl5_max max v(rwl5)
meas tran rwl6_max max v(rwl6)
meas tran rwl7_max max v(rwl7)
meas tran rwl8_max max v(rwl8)
meas tran rwl9_max max v(rwl9)
meas tran rwl10_max max v(rwl10)
meas tran rwl11_max max v(rwl11)
meas tran rwl12_max max v(rwl12)
meas tran rwl13_max max v(rwl13)
meas tran rwl14_max max v(rwl14)
meas tran rwl15_max max v(rwl15) from=$&split1 to=$&split3
meas tran wwl0_max max v(wwl0)
meas tran wwl1_max max v(wwl1)
meas tran wwl2_max max v(wwl2)
meas tran wwl3_max max v(wwl3)
meas tran wwl4_max max v(wwl4)
meas tran wwl5_max max v(wwl5) from=0 to=$&split2
meas tran wwl6_max max v(wwl6)
meas tran wwl7_max max v(wwl7)
meas tran wwl8_max max v(wwl8)
meas tran wwl9_max max v(wwl9)
meas tran wwl10_max max v(wwl10)
meas tran wwl11_max max v(wwl11)
meas tran wwl12_max max v(wwl12)
meas tran wwl13_max max v(wwl13)
meas tran wwl14_max max v(wwl14)
meas tran wwl15_max max v(wwl15)
let levels = vector(32)
let levels[0] = rwl0_max
let levels[16] = wwl0_max
let levels[1] = rwl1_max
let levels[17] = wwl1_max
let levels[2] = rwl2_max
let levels[18] = wwl2_max
let levels[3] = rwl3_max
let levels[19] = wwl3_max
let levels[4] = rwl4_max
let levels[20] = wwl4_max
let levels[5] = rwl5_max
let levels[21] = wwl5_max
let levels[6] = rwl6_max
let levels[22] = wwl6_max
let levels[7] = rwl7_max
let levels[23] = wwl7_max
let levels[8] = rwl8_max
let levels[24] = wwl8_max
let levels[9] = rwl9_max
let levels[25] = wwl9_max
let levels[10] = rwl10_max
let levels[26] = wwl10_max
let levels[11] = rwl11_max
let levels[27] = wwl11_max
let levels[12] = rwl12_max
let levels[28] = wwl12_max
let levels[13] = rwl13_max
let levels[29] = wwl13_max
let levels[14] = rwl14_max
let levels[30] = wwl14_max
let levels[15] = rwl15_max
let levels[31] = wwl15_max
let highest = vecmax(levels)

meas tran rwlb0_max max v(rwlb0) from=$&split1 to=43n
meas tran rwlb1_max max v(rwlb1)
meas tran rwlb2_max max v(rwlb2)
meas tran rwlb3_max max v(rwlb3)
meas tran rwlb4_max max v(rwlb4)
meas tran rwlb5_max max v(rwlb5)
meas tran rwlb6_max max v(rwlb6)
meas tran rwlb7_max max v(rwlb7)
meas tran rwlb8_max max v(rwlb8)
meas tran rwlb9_max max v(rwlb9)
meas tran rwlb10_max max v(rwlb10)
meas tran rwlb11_max max v(rwlb11)
meas tran rwlb12_max max v(rwlb12)
meas tran rwlb13_max max v(rwlb13)
meas tran rwlb14_max max v(rwlb14)
meas tran rwlb15_max_a max v(rwlb15) from=0 to=$&split1
meas tran rwlb15_max_b max v(rwlb15) from=$&split2 to=43n
let rwlb15_max = rwlb15_max_a
if rwlb15_max_b > rwlb15_max_a
  let rwlb15_max = rwlb15_max_b
end
let levels_b = vector(16)
let levels_b[0] = rwlb0_max
let levels_b[1] = rwlb1_max
let levels_b[2] = rwlb2_max
let levels_b[3] = rwlb3_max
let levels_b[4] = rwlb4_max
let levels_b[5] = rwlb5_max
let levels_b[6] = rwlb6_max
let levels_b[7] = rwlb7_max
let levels_b[8] = rwlb8_max
let levels_b[9] = rwlb9_max
let levels_b[10] = rwlb10_max
let levels_b[11] = rwlb11_max
let levels_b[12] = rwlb12_max
let levels_b[13] = rwlb13_max
let levels_b[14] = rwlb14_max
let levels_b[15] = rwlb15_max
let highest_b = vecmax(levels_b)

let t_rwl15_ns = (rwl15_rise - clk1)*1e9
let t_rwl0_ns = (rwl0_rise - clk2)*1e9
let t_rwl_ns = t_rwl15_ns
if t_rwl0_ns > t_rwl15_ns
  let t_rwl_ns = t_rwl0_ns
end
let t_wwl_ns = (wwl5_rise - clk3)*1e9
let window_ns = (t_rise - rq_rise)*1e9
let t_skew_ns = (tb_fall - t_rise)*1e9
let t_open_close_ns = (open_fall - clk1)*1e9
let preb_lead_ns = (rwl15_rise - preb_rise)*1e9
let preb_lag_ns = (preb_fall - rwl15_fall)*1e9
let wdrv_lag_ns = (wdrv_fall - wwl5_fall)*1e9
let unselected_wl_max_mv = highest*1e3

let t_rwlb0_ns = (rwlb0_rise - clk1)*1e9
let t_rwlb15_ns = (rwlb15_rise - clk2)*1e9
let t_rwlb_ns = t_rwlb0_ns
if t_rwlb15_ns > t_rwlb0_ns
  let t_rwlb_ns = t_rwlb15_ns
end
let window_b_ns = (t_b_rise - rq_b_rise)*1e9
let preb_lead_b_ns = (rwlb0_rise - preb_b_rise1)*1e9
if (rwlb15_rise - preb_b_rise2)*1e9 < preb_lead_b_ns
  let preb_lead_b_ns = (rwlb15_rise - preb_b_rise2)*1e9
end
let preb_lag_b_ns = (preb_b_fall1 - rwlb0_fall)*1e9
if (preb_b_fall2 - rwlb15_fall)*1e9 < preb_lag_b_ns
  let preb_lag_b_ns = (preb_b_fall2 - rwlb15_fall)*1e9
end
let preb_b_idle_mv = (preb_b_idle_max - preb_b_idle_min)*1e3
let unselected_wlb_max_mv = highest_b*1e3
echo "t_rwl_ns = $&t_rwl_ns"
echo "t_rwl15_ns = $&t_rwl15_ns"
echo "t_rwl0_ns = $&t_rwl0_ns"
echo "t_wwl_ns = $&t_wwl_ns"
echo "window_ns = $&window_ns"
echo "t_skew_ns = $&t_skew_ns"
echo "t_open_close_ns = $&t_open_close_ns"
echo "preb_lead_ns = $&preb_lead_ns"
echo "preb_lag_ns = $&preb_lag_ns"
echo "wdrv_lag_ns = $&wdrv_lag_ns"
echo "unselected_wl_max_mv = $&unselected_wl_max_mv"
echo "t_rwlb_ns = $&t_rwlb_ns"
echo "window_b_ns = $&window_b_ns"
echo "preb_lead_b_ns = $&preb_lead_b_ns"
echo "preb_lag_b_ns = $&preb_lag_b_ns"
echo "preb_b_idle_mv = $&preb_b_idle_mv"
echo "unselected_wlb_max_mv = $&unselected_wlb_max_mv"
rusage all
.endc
.end
