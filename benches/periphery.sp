* periphery: clocking, decoder and keeper timing with their loads

.param tslew=100p rsrc=1k period=10n setup=1.5n
.param edge1=5n edge2=15n edge3=25n
.csparam vdd={vdd}
.csparam edge2={edge2} edge3={edge3} setup={setup}

vdd vdd 0 {vdd}
vss vss 0 0

* clock at 100 MHz, first rising edge at 5 ns
vclk clk_src 0 pulse(0 {vdd} {edge1} {tslew} {tslew} {period/2-tslew} {period})
rclk clk_src clk {rsrc}

* latched inputs: read word 15, read word 0, write word 5
vrel rel_src 0 {vdd}
vwel wel_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} 0 {edge2-setup} 0 {edge2-setup+tslew} 0 {edge3-setup} 0 {edge3-setup+tslew} {vdd})
va0 a0_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} {vdd} {edge2-setup} {vdd} {edge2-setup+tslew} 0 {edge3-setup} 0 {edge3-setup+tslew} {vdd})
va1 a1_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} {vdd} {edge2-setup} {vdd} {edge2-setup+tslew} 0 {edge3-setup} 0 {edge3-setup+tslew} 0)
va2 a2_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} {vdd} {edge2-setup} {vdd} {edge2-setup+tslew} 0 {edge3-setup} 0 {edge3-setup+tslew} {vdd})
va3 a3_src 0 pwl(0 0 {edge1-setup} 0 {edge1-setup+tslew} {vdd} {edge2-setup} {vdd} {edge2-setup+tslew} 0 {edge3-setup} 0 {edge3-setup+tslew} 0)
vre re_src 0 {vdd}
vdly0 dly0_src 0 {vdd}
vdly1 dly1_src 0 0
rrel rel_src rel {rsrc}
rwel wel_src wel {rsrc}
ra0 a0_src a0 {rsrc}
ra1 a1_src a1 {rsrc}
ra2 a2_src a2 {rsrc}
ra3 a3_src a3 {rsrc}
rre re_src re {rsrc}
rdly0 dly0_src dly0 {rsrc}
rdly1 dly1_src dly1 {rsrc}

xprecharge clk rel wel rq wq preb le rclk wclk wdrv open vdd vss curkey_precharge_gen
xdecoder a0 a1 a2 a3 rclk wclk rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rq rqb wq vdd vss curkey_decoder
xbias re rel t vbn vbp vdd vss curkey_delay_bias
xchain rq rqb vbn vbp dly0 dly1 t tb vdd vss curkey_delay_chain

* word lines: 16 read word gates or 32 write access gates, and the wire of 16 drawn column pitches
xrwlgate0 vss rwl0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl0 rwl0 vss 31.9f
xrwlgate1 vss rwl1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl1 rwl1 vss 31.9f
xrwlgate2 vss rwl2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl2 rwl2 vss 31.9f
xrwlgate3 vss rwl3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl3 rwl3 vss 31.9f
xrwlgate4 vss rwl4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl4 rwl4 vss 31.9f
xrwlgate5 vss rwl5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl5 rwl5 vss 31.9f
xrwlgate6 vss rwl6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl6 rwl6 vss 31.9f
xrwlgate7 vss rwl7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl7 rwl7 vss 31.9f
xrwlgate8 vss rwl8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl8 rwl8 vss 31.9f
xrwlgate9 vss rwl9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl9 rwl9 vss 31.9f
xrwlgate10 vss rwl10 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl10 rwl10 vss 31.9f
xrwlgate11 vss rwl11 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl11 rwl11 vss 31.9f
xrwlgate12 vss rwl12 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl12 rwl12 vss 31.9f
xrwlgate13 vss rwl13 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl13 rwl13 vss 31.9f
xrwlgate14 vss rwl14 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl14 rwl14 vss 31.9f
xrwlgate15 vss rwl15 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl15 rwl15 vss 31.9f
xwwlgate0 vss wwl0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl0 wwl0 vss 34f
xwwlgate1 vss wwl1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl1 wwl1 vss 34f
xwwlgate2 vss wwl2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl2 wwl2 vss 34f
xwwlgate3 vss wwl3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl3 wwl3 vss 34f
xwwlgate4 vss wwl4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl4 wwl4 vss 34f
xwwlgate5 vss wwl5 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl5 wwl5 vss 34f
xwwlgate6 vss wwl6 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl6 wwl6 vss 34f
xwwlgate7 vss wwl7 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl7 wwl7 vss 34f
xwwlgate8 vss wwl8 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl8 wwl8 vss 34f
xwwlgate9 vss wwl9 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl9 wwl9 vss 34f
xwwlgate10 vss wwl10 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl10 wwl10 vss 34f
xwwlgate11 vss wwl11 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl11 wwl11 vss 34f
xwwlgate12 vss wwl12 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl12 wwl12 vss 34f
xwwlgate13 vss wwl13 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl13 wwl13 vss 34f
xwwlgate14 vss wwl14 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl14 wwl14 vss 34f
xwwlgate15 vss wwl15 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl15 wwl15 vss 34f

* 32 precharge gates of curkey_lbl and the wire of 16 drawn column pitches
xprebgate vdd preb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=26.88 nf=1 ad=7.8 as=7.8 pd=54.34 ps=54.34
cpreb preb vss 91f

* T and TB: 32 curkey_lbl inputs each and the wire of 16 drawn column pitches
xtn vss t vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp vdd t vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtbp vdd tb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct t vss 82f
ctb tb vss 104f

* estimated inputs: 16 latch enables, 16 write drivers, the input latches, with their wires
* OPEN keeps the 22 latch gates of the first cut (11 um), more than the inverter and two enable
* latches that it now drives.
xlen vss le vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlep vdd le vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cle le vss 15f
xwdrvn vss wdrv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwdrvp vdd wdrv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwdrv wdrv vss 15f
xopenn vss open vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xopenp vdd open vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
copen open vss 10f

.control
option numdgt=6
save v(clk) v(rq) v(rqb) v(t) v(tb) v(preb) v(open) v(wq) v(wdrv) v(le) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
let half = vdd/2
tran 5p 33n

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

* highest unselected word line
let split1 = edge2 - setup
let split2 = edge3 - setup
meas tran rwl0_max_a max v(rwl0) from=0 to=$&split1
meas tran rwl0_max_b max v(rwl0) from=$&split2 to=33n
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
meas tran rwl15_max max v(rwl15) from=$&split1 to=33n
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
.endc
.end
