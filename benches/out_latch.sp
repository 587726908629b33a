* curkey_out_latch: GBL to Q into 20 fF, and Q held while precharge pulls GBL down

.param rsrc=1k

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* LE, high from each edge for 5 ns
vle le_src 0 pwl(0 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0
+ 29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0)
rle le_src le_in {rsrc}

* LE buffer as in the precharge generator
xbn1 le_mid le_in vgnd vgnd sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp1 le_mid le_in vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbn2 le le_mid vgnd vgnd sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbp2 le le_mid vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* LE wire estimate
cle le 0 15f

* Local bit line 0 falls to read a 1, and rises again in precharge
* 15.2 ns and 25.2 ns: GBL moves 0.2 ns after LE falls, Q must hold
* 33 ns: GBL falls with LE high, for the falling delay
vlbl lbl_src 0 pwl(0 {vdd} 10.95n {vdd} 11.05n 0 15.15n 0 15.25n {vdd} 25.15n {vdd} 25.25n 0
+ 28.95n 0 29.05n {vdd} 30.95n {vdd} 31.05n 0 32.95n 0 33.05n {vdd})
rlbl lbl_src lbl0 {rsrc}
rother lbl1 vpwr {rsrc}
xgbl lbl0 lbl1 gbl vpwr vgnd curkey_gbl_driver
* GBL wire estimate
cgbl gbl 0 6f

xdut gbl le q vpwr vgnd curkey_out_latch
cq q 0 20f

* the other fifteen latches on LE
rrest rest vgnd {rsrc}
xl1 rest le q1 vpwr vgnd curkey_out_latch
xl2 rest le q2 vpwr vgnd curkey_out_latch
xl3 rest le q3 vpwr vgnd curkey_out_latch
xl4 rest le q4 vpwr vgnd curkey_out_latch
xl5 rest le q5 vpwr vgnd curkey_out_latch
xl6 rest le q6 vpwr vgnd curkey_out_latch
xl7 rest le q7 vpwr vgnd curkey_out_latch
xl8 rest le q8 vpwr vgnd curkey_out_latch
xl9 rest le q9 vpwr vgnd curkey_out_latch
xl10 rest le q10 vpwr vgnd curkey_out_latch
xl11 rest le q11 vpwr vgnd curkey_out_latch
xl12 rest le q12 vpwr vgnd curkey_out_latch
xl13 rest le q13 vpwr vgnd curkey_out_latch
xl14 rest le q14 vpwr vgnd curkey_out_latch
xl15 rest le q15 vpwr vgnd curkey_out_latch

.csparam vdd={vdd}
.control
option numdgt=6
save v(le) v(gbl) v(q)
* at most 20 ps a step, since without a cap the print step bounds every step
tran 2p 37n 0 20p
let half = vdd/2
let limit = vdd/4

* transparent, GBL rising and falling
let gbl_rise = -1e3
let q_rise = -1e3
let gbl_fall = -1e3
let q_fall = -1e3
meas tran gbl_rise when v(gbl)=$&half rise=1 td=10.5n
meas tran q_rise when v(q)=$&half rise=1 td=10.5n
meas tran gbl_fall when v(gbl)=$&half fall=1 td=32n
meas tran q_fall when v(q)=$&half fall=1 td=32n

* LE opening on a low GBL
let le_open = -1e3
let q_open = -1e3
meas tran le_open when v(le)=$&half rise=1 td=19n
meas tran q_open when v(q)=$&half fall=1 td=19n

* held through GBL moving after LE falls
let le_close1 = -1e3
let le_close2 = -1e3
let gbl_late1 = -1e3
let gbl_late2 = -1e3
let q_low1 = -1e3
let q_high2 = -1e3
meas tran le_close1 when v(le)=$&half fall=1 td=14n
meas tran gbl_late1 when v(gbl)=$&half fall=1 td=14n
meas tran q_low1 min v(q) from=15n to=19.9n
meas tran le_close2 when v(le)=$&half fall=1 td=24n
meas tran gbl_late2 when v(gbl)=$&half rise=1 td=24n
meas tran q_high2 max v(q) from=25n to=29.9n

let broken = 0
if gbl_rise < -100 | q_rise < -100 | gbl_fall < -100 | q_fall < -100 | le_open < -100 | q_open < -100
  let broken = 1
end
if le_close1 < -100 | le_close2 < -100 | gbl_late1 < -100 | gbl_late2 < -100 | q_low1 < -100 | q_high2 < -100
  let broken = 1
end

if broken = 0
  let t_latch_rise_ns = (q_rise - gbl_rise)*1e9
  let t_latch_fall_ns = (q_fall - gbl_fall)*1e9
  let t_latch_ns = max(t_latch_rise_ns, t_latch_fall_ns)
  let t_le_q_ns = (q_open - le_open)*1e9
  let hold_after_le_ns = min(gbl_late1 - le_close1, gbl_late2 - le_close2)*1e9
  let hold_errors = 0
  if q_low1 < vdd - limit
    let hold_errors = hold_errors + 1
  end
  if q_high2 > limit
    let hold_errors = hold_errors + 1
  end
  let hold_disturb_pct = 100*max(vdd - q_low1, q_high2)/vdd
  echo "t_latch_rise_ns = $&t_latch_rise_ns"
  echo "t_latch_fall_ns = $&t_latch_fall_ns"
  echo "t_latch_ns = $&t_latch_ns"
  echo "t_le_q_ns = $&t_le_q_ns"
  echo "hold_after_le_ns = $&hold_after_le_ns"
  echo "hold_disturb_pct = $&hold_disturb_pct"
  echo "hold_errors = $&hold_errors"
end
rusage all
.endc
.end
