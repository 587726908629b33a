* curkey_ctrl: input latches against a change 0.3 ns after the clock edge

.include $ROOT/build/ctrl/curkey_ctrl_cells.spice
.include $ROOT/build/ctrl/curkey_ctrl.spice

.param rsrc=1k

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* clock and reset
vclk clk_src 0 pwl(0 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0
+ 29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0 39.95n 0 40.05n {vdd} 44.95n {vdd} 45.05n 0)
rclk clk_src clk {rsrc}
vrst rst_src 0 pwl(0 0 2.95n 0 3.05n {vdd})
rrst rst_src rst_n {rsrc}

* OPEN as the precharge generator makes it, NOR of CLK and the idle replica lines
* The NOR is kept weak so that OPEN falls about 0.25 ns after CLK at ss_cold, the late end we must survive.
xnop1 open clk vgnd vgnd sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnop2 open vgnd vgnd vgnd sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpop1 open clk mid vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpop2 mid vgnd vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OPEN wire estimate
copen open 0 10f

* pins: checkerboard set up 1.5 ns before the edges at 10 and 20 ns, inverse latched at 30 and 40 ns,
* each inverted again 0.3 ns after its edge. WE, RE and REB are high through reset. AB moves against A.
va0 a0_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
ra0 a0_src pa0 {rsrc}
va1 a1_src 0 pwl(0 0 8.45n 0 8.55n {vdd} 10.25n {vdd} 10.35n 0 18.45n 0 18.55n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd} 38.45n {vdd} 38.55n 0 40.25n 0 40.35n {vdd})
ra1 a1_src pa1 {rsrc}
va2 a2_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
ra2 a2_src pa2 {rsrc}
va3 a3_src 0 pwl(0 0 8.45n 0 8.55n {vdd} 10.25n {vdd} 10.35n 0 18.45n 0 18.55n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd} 38.45n {vdd} 38.55n 0 40.25n 0 40.35n {vdd})
ra3 a3_src pa3 {rsrc}
vd0 d0_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rd0 d0_src pd0 {rsrc}
vd1 d1_src 0 pwl(0 0 8.45n 0 8.55n {vdd} 10.25n {vdd} 10.35n 0 18.45n 0 18.55n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd} 38.45n {vdd} 38.55n 0 40.25n 0 40.35n {vdd})
rd1 d1_src pd1 {rsrc}
vd2 d2_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rd2 d2_src pd2 {rsrc}
vd3 d3_src 0 pwl(0 0 8.45n 0 8.55n {vdd} 10.25n {vdd} 10.35n 0 18.45n 0 18.55n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd} 38.45n {vdd} 38.55n 0 40.25n 0 40.35n {vdd})
rd3 d3_src pd3 {rsrc}
vd4 d4_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rd4 d4_src pd4 {rsrc}
vd5 d5_src 0 pwl(0 0 8.45n 0 8.55n {vdd} 10.25n {vdd} 10.35n 0 18.45n 0 18.55n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd} 38.45n {vdd} 38.55n 0 40.25n 0 40.35n {vdd})
rd5 d5_src pd5 {rsrc}
vd6 d6_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rd6 d6_src pd6 {rsrc}
vd7 d7_src 0 pwl(0 0 8.45n 0 8.55n {vdd} 10.25n {vdd} 10.35n 0 18.45n 0 18.55n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd} 38.45n {vdd} 38.55n 0 40.25n 0 40.35n {vdd})
rd7 d7_src pd7 {rsrc}
vd8 d8_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rd8 d8_src pd8 {rsrc}
vd9 d9_src 0 pwl(0 0 8.45n 0 8.55n {vdd} 10.25n {vdd} 10.35n 0 18.45n 0 18.55n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd} 38.45n {vdd} 38.55n 0 40.25n 0 40.35n {vdd})
rd9 d9_src pd9 {rsrc}
vd10 d10_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rd10 d10_src pd10 {rsrc}
vd11 d11_src 0 pwl(0 0 8.45n 0 8.55n {vdd} 10.25n {vdd} 10.35n 0 18.45n 0 18.55n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd} 38.45n {vdd} 38.55n 0 40.25n 0 40.35n {vdd})
rd11 d11_src pd11 {rsrc}
vd12 d12_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rd12 d12_src pd12 {rsrc}
vd13 d13_src 0 pwl(0 0 8.45n 0 8.55n {vdd} 10.25n {vdd} 10.35n 0 18.45n 0 18.55n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd} 38.45n {vdd} 38.55n 0 40.25n 0 40.35n {vdd})
rd13 d13_src pd13 {rsrc}
vd14 d14_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rd14 d14_src pd14 {rsrc}
vd15 d15_src 0 pwl(0 0 8.45n 0 8.55n {vdd} 10.25n {vdd} 10.35n 0 18.45n 0 18.55n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd} 38.45n {vdd} 38.55n 0 40.25n 0 40.35n {vdd})
rd15 d15_src pd15 {rsrc}
vwe we_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rwe we_src pwe {rsrc}
vre re_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rre re_src pre {rsrc}
vab0 ab0_src 0 pwl(0 0 8.45n 0 8.55n {vdd} 10.25n {vdd} 10.35n 0 18.45n 0 18.55n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd} 38.45n {vdd} 38.55n 0 40.25n 0 40.35n {vdd})
rab0 ab0_src pab0 {rsrc}
vab1 ab1_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rab1 ab1_src pab1 {rsrc}
vab2 ab2_src 0 pwl(0 0 8.45n 0 8.55n {vdd} 10.25n {vdd} 10.35n 0 18.45n 0 18.55n {vdd} 20.25n {vdd} 20.35n 0 30.25n 0 30.35n {vdd} 38.45n {vdd} 38.55n 0 40.25n 0 40.35n {vdd})
rab2 ab2_src pab2 {rsrc}
vab3 ab3_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rab3 ab3_src pab3 {rsrc}
vreb reb_src 0 pwl(0 {vdd} 8.45n {vdd} 8.55n 0 10.25n 0 10.35n {vdd} 18.45n {vdd} 18.55n 0 20.25n 0 20.35n {vdd} 30.25n {vdd} 30.35n 0 38.45n 0 38.55n {vdd} 40.25n {vdd} 40.35n 0)
rreb reb_src preb {rsrc}

xdut open rst_n pa0 pa1 pa2 pa3 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pwe pre
+ pab0 pab1 pab2 pab3 preb
+ la0 la1 la2 la3 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 ld9 ld10 ld11 ld12 ld13 ld14 ld15 lwe lre
+ lab0 lab1 lab2 lab3 lreb vpwr vgnd curkey_ctrl

* next stages
.subckt gate_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gate_load

* address, eight predecoder inputs each, wire estimates 10 fF
xla0_1 la0 vpwr vgnd gate_load
xla0_2 la0 vpwr vgnd gate_load
xla0_3 la0 vpwr vgnd gate_load
xla0_4 la0 vpwr vgnd gate_load
xla0_5 la0 vpwr vgnd gate_load
xla0_6 la0 vpwr vgnd gate_load
xla0_7 la0 vpwr vgnd gate_load
xla0_8 la0 vpwr vgnd gate_load
cla0 la0 0 10f
xla1_1 la1 vpwr vgnd gate_load
xla1_2 la1 vpwr vgnd gate_load
xla1_3 la1 vpwr vgnd gate_load
xla1_4 la1 vpwr vgnd gate_load
xla1_5 la1 vpwr vgnd gate_load
xla1_6 la1 vpwr vgnd gate_load
xla1_7 la1 vpwr vgnd gate_load
xla1_8 la1 vpwr vgnd gate_load
cla1 la1 0 10f
xla2_1 la2 vpwr vgnd gate_load
xla2_2 la2 vpwr vgnd gate_load
xla2_3 la2 vpwr vgnd gate_load
xla2_4 la2 vpwr vgnd gate_load
xla2_5 la2 vpwr vgnd gate_load
xla2_6 la2 vpwr vgnd gate_load
xla2_7 la2 vpwr vgnd gate_load
xla2_8 la2 vpwr vgnd gate_load
cla2 la2 0 10f
xla3_1 la3 vpwr vgnd gate_load
xla3_2 la3 vpwr vgnd gate_load
xla3_3 la3 vpwr vgnd gate_load
xla3_4 la3 vpwr vgnd gate_load
xla3_5 la3 vpwr vgnd gate_load
xla3_6 la3 vpwr vgnd gate_load
xla3_7 la3 vpwr vgnd gate_load
xla3_8 la3 vpwr vgnd gate_load
cla3 la3 0 10f

* port B address, loaded like port A's
xlab0_1 lab0 vpwr vgnd gate_load
xlab0_2 lab0 vpwr vgnd gate_load
xlab0_3 lab0 vpwr vgnd gate_load
xlab0_4 lab0 vpwr vgnd gate_load
xlab0_5 lab0 vpwr vgnd gate_load
xlab0_6 lab0 vpwr vgnd gate_load
xlab0_7 lab0 vpwr vgnd gate_load
xlab0_8 lab0 vpwr vgnd gate_load
clab0 lab0 0 10f
xlab1_1 lab1 vpwr vgnd gate_load
xlab1_2 lab1 vpwr vgnd gate_load
xlab1_3 lab1 vpwr vgnd gate_load
xlab1_4 lab1 vpwr vgnd gate_load
xlab1_5 lab1 vpwr vgnd gate_load
xlab1_6 lab1 vpwr vgnd gate_load
xlab1_7 lab1 vpwr vgnd gate_load
xlab1_8 lab1 vpwr vgnd gate_load
clab1 lab1 0 10f
xlab2_1 lab2 vpwr vgnd gate_load
xlab2_2 lab2 vpwr vgnd gate_load
xlab2_3 lab2 vpwr vgnd gate_load
xlab2_4 lab2 vpwr vgnd gate_load
xlab2_5 lab2 vpwr vgnd gate_load
xlab2_6 lab2 vpwr vgnd gate_load
xlab2_7 lab2 vpwr vgnd gate_load
xlab2_8 lab2 vpwr vgnd gate_load
clab2 lab2 0 10f
xlab3_1 lab3 vpwr vgnd gate_load
xlab3_2 lab3 vpwr vgnd gate_load
xlab3_3 lab3 vpwr vgnd gate_load
xlab3_4 lab3 vpwr vgnd gate_load
xlab3_5 lab3 vpwr vgnd gate_load
xlab3_6 lab3 vpwr vgnd gate_load
xlab3_7 lab3 vpwr vgnd gate_load
xlab3_8 lab3 vpwr vgnd gate_load
clab3 lab3 0 10f

* data, the column write drivers, idle, wire estimates 10 fF
rwdrv wdrv vgnd {rsrc}
xwd0 ld0 wdrv wbl0 wblb0 vpwr vgnd curkey_write_driver
cld0 ld0 0 10f
xwd1 ld1 wdrv wbl1 wblb1 vpwr vgnd curkey_write_driver
cld1 ld1 0 10f
xwd2 ld2 wdrv wbl2 wblb2 vpwr vgnd curkey_write_driver
cld2 ld2 0 10f
xwd3 ld3 wdrv wbl3 wblb3 vpwr vgnd curkey_write_driver
cld3 ld3 0 10f
xwd4 ld4 wdrv wbl4 wblb4 vpwr vgnd curkey_write_driver
cld4 ld4 0 10f
xwd5 ld5 wdrv wbl5 wblb5 vpwr vgnd curkey_write_driver
cld5 ld5 0 10f
xwd6 ld6 wdrv wbl6 wblb6 vpwr vgnd curkey_write_driver
cld6 ld6 0 10f
xwd7 ld7 wdrv wbl7 wblb7 vpwr vgnd curkey_write_driver
cld7 ld7 0 10f
xwd8 ld8 wdrv wbl8 wblb8 vpwr vgnd curkey_write_driver
cld8 ld8 0 10f
xwd9 ld9 wdrv wbl9 wblb9 vpwr vgnd curkey_write_driver
cld9 ld9 0 10f
xwd10 ld10 wdrv wbl10 wblb10 vpwr vgnd curkey_write_driver
cld10 ld10 0 10f
xwd11 ld11 wdrv wbl11 wblb11 vpwr vgnd curkey_write_driver
cld11 ld11 0 10f
xwd12 ld12 wdrv wbl12 wblb12 vpwr vgnd curkey_write_driver
cld12 ld12 0 10f
xwd13 ld13 wdrv wbl13 wblb13 vpwr vgnd curkey_write_driver
cld13 ld13 0 10f
xwd14 ld14 wdrv wbl14 wblb14 vpwr vgnd curkey_write_driver
cld14 ld14 0 10f
xwd15 ld15 wdrv wbl15 wblb15 vpwr vgnd curkey_write_driver
cld15 ld15 0 10f

* enables, precharge generator inputs, wire estimates 5 fF
xlwe_1 lwe vpwr vgnd gate_load
xlwe_2 lwe vpwr vgnd gate_load
clwe lwe 0 5f
xlre_1 lre vpwr vgnd gate_load
xlre_2 lre vpwr vgnd gate_load
clre lre 0 5f
xlreb_1 lreb vpwr vgnd gate_load
xlreb_2 lreb vpwr vgnd gate_load
clreb lreb 0 5f

.csparam vdd={vdd}
.control
option numdgt=6
save v(clk) v(open) v(rst_n) v(lwe) v(lre) v(lreb)
+ v(pa0) v(pa1) v(pa2) v(pa3) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7)
+ v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15) v(pwe) v(pre)
+ v(la0) v(la1) v(la2) v(la3) v(ld0) v(ld1) v(ld2) v(ld3) v(ld4) v(ld5) v(ld6) v(ld7)
+ v(ld8) v(ld9) v(ld10) v(ld11) v(ld12) v(ld13) v(ld14) v(ld15)
+ v(pab0) v(pab1) v(pab2) v(pab3) v(preb) v(lab0) v(lab1) v(lab2) v(lab3)
* Steps of at most 30 ps, since without a cap the print step bounds every step. The run ends after the hold
* window of the last edge (44.8 ns).
tran 5p 45n 0 30p
let half = vdd/2
let limit = vdd/4
let broken = 0

* clock to OPEN falling
meas tran t_clk when v(clk)=$&half rise=1 td=9n
meas tran t_open when v(open)=$&half fall=1 td=9n
let open_fall = (t_open - t_clk)/1e-9
echo "open_fall_ns = $&open_fall"

* enables held low through reset
let reset_high = 0
meas tran we_reset max v(lwe) from=0.5n to=2.9n
meas tran re_reset max v(lre) from=0.5n to=2.9n
meas tran reb_reset max v(lreb) from=0.5n to=2.9n
if we_reset > half
  let reset_high = reset_high + 1
end
if re_reset > half
  let reset_high = reset_high + 1
end
if reb_reset > half
  let reset_high = reset_high + 1
end
echo "reset_errors = $&reset_high"

* latched outputs while closed, every edge
let hold_count = 0
let worst_disturb = 0
foreach edge 10 20 30 40
  let t_edge = $edge*1e-9
  let t_end = t_edge + 4.8e-9
  foreach bit a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we re ab0 ab1 ab2 ab3 reb
    let expect = -1e3
    let high = -1e3
    let low = -1e3
    meas tran expect find v(p$bit) at=$&t_edge
    meas tran high max v(l$bit) from=$&t_edge to=$&t_end
    meas tran low min v(l$bit) from=$&t_edge to=$&t_end
    if expect < -100 | high < -100 | low < -100
      let broken = broken + 1
    end
    if expect > half
      let disturb = expect - low
    else
      let disturb = high - expect
    end
    if disturb > worst_disturb
      let worst_disturb = disturb
    end
    if disturb > limit
      let hold_count = hold_count + 1
    end
  end
end
let disturb_pct = 100*worst_disturb/vdd
echo "hold_disturb_pct = $&disturb_pct"

* pin to latched output, changes 1.5 ns before the edge
let worst_setup = 0
foreach edge 10 20 40
  let t_from = ($edge - 2.5)*1e-9
  foreach bit a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we re ab0 ab1 ab2 ab3 reb
    let t_pin = -1e3
    let t_latch = -1e3
    meas tran t_pin when v(p$bit)=$&half cross=1 td=$&t_from
    meas tran t_latch when v(l$bit)=$&half cross=1 td=$&t_from
    if t_pin < -100 | t_latch < -100
      let broken = broken + 1
    else
      let delay = t_latch - t_pin
      if delay > worst_setup
        let worst_setup = delay
      end
    end
  end
end

if broken = 0
  echo "hold_errors = $&hold_count"
  let setup_ns = worst_setup/1e-9
  echo "setup_ns = $&setup_ns"
end
rusage all
.endc
.end
