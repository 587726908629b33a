v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {curkey_precharge_gen: clock qualification, precharge, latch and input timing} -200 -1400 0 0 0.5 0.5 {}
T {PMOS are high-threshold: a minimum-length standard PMOS leaks about 0.2 uA/um at ff, 1.98 V, 125 C} -200 -1360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -1200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 -1160 0 0 {name=p2 lab=REL}
C {devices/ipin.sym} -200 -1120 0 0 {name=p3 lab=WEL}
C {devices/ipin.sym} -200 -1080 0 0 {name=p4 lab=RQ}
C {devices/ipin.sym} -200 -1040 0 0 {name=p5 lab=WQ}
C {devices/ipin.sym} -200 -1000 0 0 {name=p6 lab=RELB}
C {devices/ipin.sym} -200 -960 0 0 {name=p7 lab=RQ_B}
C {devices/opin.sym} -200 -920 0 0 {name=p8 lab=PREB}
C {devices/opin.sym} -200 -880 0 0 {name=p9 lab=LE}
C {devices/opin.sym} -200 -840 0 0 {name=p10 lab=RCLK}
C {devices/opin.sym} -200 -800 0 0 {name=p11 lab=WCLK}
C {devices/opin.sym} -200 -760 0 0 {name=p12 lab=WDRV}
C {devices/opin.sym} -200 -720 0 0 {name=p13 lab=OPEN}
C {devices/opin.sym} -200 -680 0 0 {name=p14 lab=PREB_B}
C {devices/opin.sym} -200 -640 0 0 {name=p15 lab=LE_B}
C {devices/opin.sym} -200 -600 0 0 {name=p16 lab=RCLK_B}
C {devices/iopin.sym} -200 -560 0 0 {name=p17 lab=VDD}
C {devices/iopin.sym} -200 -520 0 0 {name=p18 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1200 0 0 {name=MPWRITEB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l14 sig_type=std_logic lab=WELB}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l16 sig_type=std_logic lab=WEL}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {static input} 310 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=MNWRITEB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l18 sig_type=std_logic lab=WELB}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l20 sig_type=std_logic lab=WEL}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {static input, minimum} 310 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -800 0 0 {name=MPREADB0 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l22 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l24 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {precharge-phase rise only} 310 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -600 0 0 {name=MPREADB1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l26 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l28 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {precharge-phase rise only} 310 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=MPREADB2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l30 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l32 sig_type=std_logic lab=WELB}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {precharge-phase rise only} 310 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNREADB0 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l34 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l35 sig_type=std_logic lab=RCLKB_stack1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l36 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {3-stack, fast RCLK rise} 310 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNREADB1 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l38 sig_type=std_logic lab=RCLKB_stack1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l39 sig_type=std_logic lab=RCLKB_stack2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l40 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {3-stack, fast RCLK rise} 310 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNREADB2 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l42 sig_type=std_logic lab=RCLKB_stack2}
C {devices/lab_pin.sym} 220 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l44 sig_type=std_logic lab=WELB}
C {devices/lab_pin.sym} 220 200 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {3-stack, fast RCLK rise} 310 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -1200 0 0 {name=MPREAD L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -1170 0 1 {name=l46 sig_type=std_logic lab=RCLK}
C {devices/lab_pin.sym} 740 -1230 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -1200 0 0 {name=l48 sig_type=std_logic lab=RCLKB_DELAYED}
C {devices/lab_pin.sym} 740 -1200 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {10 predecoder NAND3s, ~70 fF} 830 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -1000 0 0 {name=MNREAD L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -1030 0 1 {name=l50 sig_type=std_logic lab=RCLK}
C {devices/lab_pin.sym} 740 -970 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -1000 0 0 {name=l52 sig_type=std_logic lab=RCLKB_DELAYED}
C {devices/lab_pin.sym} 740 -1000 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {RCLK fall, not critical} 830 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -800 0 0 {name=MPWRITEA0 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -770 0 1 {name=l54 sig_type=std_logic lab=WCLKB}
C {devices/lab_pin.sym} 740 -830 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -800 0 0 {name=l56 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {precharge-phase rise only} 830 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -600 0 0 {name=MPWRITEA1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l58 sig_type=std_logic lab=WCLKB}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l60 sig_type=std_logic lab=WEL}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {precharge-phase rise only} 830 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MNWRITEA0 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 1 {name=l62 sig_type=std_logic lab=WCLKB}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l63 sig_type=std_logic lab=WCLKB_stack1}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l64 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {2-stack, fast WCLK rise} 830 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=MNWRITEA1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l66 sig_type=std_logic lab=WCLKB_stack1}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l68 sig_type=std_logic lab=WEL}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {2-stack, fast WCLK rise} 830 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MPWRITE L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l70 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 0 0 0 {name=l72 sig_type=std_logic lab=WCLKB}
C {devices/lab_pin.sym} 740 0 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {10 predecoder NAND3s, ~70 fF} 830 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNWRITE L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l74 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 740 230 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 200 0 0 {name=l76 sig_type=std_logic lab=WCLKB}
C {devices/lab_pin.sym} 740 200 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {WCLK fall, not critical} 830 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -1200 0 0 {name=MPLATCH L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -1170 0 1 {name=l78 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 1260 -1230 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -1200 0 0 {name=l80 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 1260 -1200 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {16 latch enables + 15 fF} 1350 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -1000 0 0 {name=MNLATCH L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -1030 0 1 {name=l82 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 1260 -970 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l84 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 1260 -1000 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {16 latch enables + 15 fF} 1350 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -800 0 0 {name=MPPRECHARGE0 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -770 0 1 {name=l86 sig_type=std_logic lab=PREBN}
C {devices/lab_pin.sym} 1260 -830 0 1 {name=l87 sig_type=std_logic lab=PREBN_stack1}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l88 sig_type=std_logic lab=RCLK_EARLY}
C {devices/lab_pin.sym} 1260 -800 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {series pair, 2x for stack} 1350 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -600 0 0 {name=MPPRECHARGE1 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -570 0 1 {name=l90 sig_type=std_logic lab=PREBN_stack1}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l92 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {series pair, 2x for stack} 1350 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -400 0 0 {name=MNPRECHARGE0 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -430 0 1 {name=l94 sig_type=std_logic lab=PREBN}
C {devices/lab_pin.sym} 1260 -370 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l96 sig_type=std_logic lab=RCLK_EARLY}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {fast PREB rise, 12 um load} 1350 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -200 0 0 {name=MNPRECHARGE1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l98 sig_type=std_logic lab=PREBN}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l100 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {fast PREB rise, 12 um load} 1350 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 0 0 0 {name=MPPRECHARGE L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l102 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l104 sig_type=std_logic lab=PREBN}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l105 sig_type=std_logic lab=VDD}
T {32 precharge gates + 15 fF} 1350 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MNPRECHARGE L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l106 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l108 sig_type=std_logic lab=PREBN}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {fall after replica, 80 fF} 1350 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 -1200 0 0 {name=MPDRIVE0 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1170 0 1 {name=l110 sig_type=std_logic lab=WDRVN}
C {devices/lab_pin.sym} 1780 -1230 0 1 {name=l111 sig_type=std_logic lab=WDRVN_stack1}
C {devices/lab_pin.sym} 1740 -1200 0 0 {name=l112 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 1780 -1200 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {series pair, 2x for stack} 1870 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 -1000 0 0 {name=MPDRIVE1 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -970 0 1 {name=l114 sig_type=std_logic lab=WDRVN_stack1}
C {devices/lab_pin.sym} 1780 -1030 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 -1000 0 0 {name=l116 sig_type=std_logic lab=WQ}
C {devices/lab_pin.sym} 1780 -1000 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {series pair, 2x for stack} 1870 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -800 0 0 {name=MNDRIVE0 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -830 0 1 {name=l118 sig_type=std_logic lab=WDRVN}
C {devices/lab_pin.sym} 1780 -770 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -800 0 0 {name=l120 sig_type=std_logic lab=WCLK}
C {devices/lab_pin.sym} 1780 -800 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {fast WDRV rise} 1870 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -600 0 0 {name=MNDRIVE1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -630 0 1 {name=l122 sig_type=std_logic lab=WDRVN}
C {devices/lab_pin.sym} 1780 -570 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -600 0 0 {name=l124 sig_type=std_logic lab=WQ}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {fast WDRV rise} 1870 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 -400 0 0 {name=MPDRIVE L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -370 0 1 {name=l126 sig_type=std_logic lab=WDRV}
C {devices/lab_pin.sym} 1780 -430 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l128 sig_type=std_logic lab=WDRVN}
C {devices/lab_pin.sym} 1780 -400 0 1 {name=l129 sig_type=std_logic lab=VDD}
T {16 write drivers + 15 fF} 1870 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -200 0 0 {name=MNDRIVE L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -230 0 1 {name=l130 sig_type=std_logic lab=WDRV}
C {devices/lab_pin.sym} 1780 -170 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l132 sig_type=std_logic lab=WDRVN}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {16 write drivers + 15 fF} 1870 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 0 0 0 {name=MPOPEN0 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l134 sig_type=std_logic lab=OPEN}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l135 sig_type=std_logic lab=OPEN_stack1}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l136 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l137 sig_type=std_logic lab=VDD}
T {4-stack, rises in precharge} 1870 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 200 0 0 {name=MPOPEN1 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l138 sig_type=std_logic lab=OPEN_stack1}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l139 sig_type=std_logic lab=OPEN_stack2}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l140 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l141 sig_type=std_logic lab=VDD}
T {4-stack, rises in precharge} 1870 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2280 -1200 0 0 {name=MPOPEN2 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1170 0 1 {name=l142 sig_type=std_logic lab=OPEN_stack2}
C {devices/lab_pin.sym} 2300 -1230 0 1 {name=l143 sig_type=std_logic lab=OPEN_stack3}
C {devices/lab_pin.sym} 2260 -1200 0 0 {name=l144 sig_type=std_logic lab=WQ}
C {devices/lab_pin.sym} 2300 -1200 0 1 {name=l145 sig_type=std_logic lab=VDD}
T {4-stack, rises in precharge} 2390 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -1000 0 0 {name=MNOPEN0 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1030 0 1 {name=l146 sig_type=std_logic lab=OPEN}
C {devices/lab_pin.sym} 2300 -970 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 -1000 0 0 {name=l148 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2300 -1000 0 1 {name=l149 sig_type=std_logic lab=VSS}
T {single stage from CLK, 22 gates} 2390 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -800 0 0 {name=MNOPEN1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -830 0 1 {name=l150 sig_type=std_logic lab=OPEN}
C {devices/lab_pin.sym} 2300 -770 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 -800 0 0 {name=l152 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 2300 -800 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {replica hold, slow is fine} 2390 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -600 0 0 {name=MNOPEN2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -630 0 1 {name=l154 sig_type=std_logic lab=OPEN}
C {devices/lab_pin.sym} 2300 -570 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 -600 0 0 {name=l156 sig_type=std_logic lab=WQ}
C {devices/lab_pin.sym} 2300 -600 0 1 {name=l157 sig_type=std_logic lab=VSS}
T {replica hold, slow is fine} 2390 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2280 -400 0 0 {name=MPOPEN3 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2300 -370 0 1 {name=l200 sig_type=std_logic lab=OPEN_stack3}
C {devices/lab_pin.sym} 2300 -430 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 -400 0 0 {name=l202 sig_type=std_logic lab=RQ_B}
C {devices/lab_pin.sym} 2300 -400 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {4-stack, rises in precharge} 2390 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -200 0 0 {name=MNOPEN3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -230 0 1 {name=l204 sig_type=std_logic lab=OPEN}
C {devices/lab_pin.sym} 2300 -170 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 -200 0 0 {name=l206 sig_type=std_logic lab=RQ_B}
C {devices/lab_pin.sym} 2300 -200 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {replica hold, slow is fine} 2390 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2280 0 0 0 {name=MPREADB0_B L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l208 sig_type=std_logic lab=RCLKB_B}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l210 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l211 sig_type=std_logic lab=VDD}
T {precharge-phase rise only} 2390 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2280 200 0 0 {name=MPREADB1_B L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l212 sig_type=std_logic lab=RCLKB_B}
C {devices/lab_pin.sym} 2300 170 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l214 sig_type=std_logic lab=RELB}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l215 sig_type=std_logic lab=VDD}
T {precharge-phase rise only} 2390 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 -1200 0 0 {name=MPREADB2_B L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1170 0 1 {name=l216 sig_type=std_logic lab=RCLKB_B}
C {devices/lab_pin.sym} 2820 -1230 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -1200 0 0 {name=l218 sig_type=std_logic lab=WELB}
C {devices/lab_pin.sym} 2820 -1200 0 1 {name=l219 sig_type=std_logic lab=VDD}
T {precharge-phase rise only} 2910 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -1000 0 0 {name=MNREADB0_B L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1030 0 1 {name=l220 sig_type=std_logic lab=RCLKB_B}
C {devices/lab_pin.sym} 2820 -970 0 1 {name=l221 sig_type=std_logic lab=RCLKB_B_stack1}
C {devices/lab_pin.sym} 2780 -1000 0 0 {name=l222 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2820 -1000 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {3-stack, fast RCLK_B rise} 2910 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -800 0 0 {name=MNREADB1_B L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -830 0 1 {name=l224 sig_type=std_logic lab=RCLKB_B_stack1}
C {devices/lab_pin.sym} 2820 -770 0 1 {name=l225 sig_type=std_logic lab=RCLKB_B_stack2}
C {devices/lab_pin.sym} 2780 -800 0 0 {name=l226 sig_type=std_logic lab=RELB}
C {devices/lab_pin.sym} 2820 -800 0 1 {name=l227 sig_type=std_logic lab=VSS}
T {3-stack, fast RCLK_B rise} 2910 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -600 0 0 {name=MNREADB2_B L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l228 sig_type=std_logic lab=RCLKB_B_stack2}
C {devices/lab_pin.sym} 2820 -570 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l230 sig_type=std_logic lab=WELB}
C {devices/lab_pin.sym} 2820 -600 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {3-stack, fast RCLK_B rise} 2910 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 -400 0 0 {name=MPREAD_B L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l232 sig_type=std_logic lab=RCLK_B}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l234 sig_type=std_logic lab=RCLKB_DELAYED_B}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l235 sig_type=std_logic lab=VDD}
T {10 predecoder NAND3s, ~70 fF} 2910 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MNREAD_B L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l236 sig_type=std_logic lab=RCLK_B}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l238 sig_type=std_logic lab=RCLKB_DELAYED_B}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l239 sig_type=std_logic lab=VSS}
T {RCLK_B fall, not critical} 2910 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 0 0 0 {name=MPLATCH_B L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l240 sig_type=std_logic lab=LE_B}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l242 sig_type=std_logic lab=RCLKB_B}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l243 sig_type=std_logic lab=VDD}
T {16 latch enables + 15 fF} 2910 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MNLATCH_B L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l244 sig_type=std_logic lab=LE_B}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l246 sig_type=std_logic lab=RCLKB_B}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l247 sig_type=std_logic lab=VSS}
T {16 latch enables + 15 fF} 2910 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3320 -1200 0 0 {name=MPPRECHARGE0_B L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3340 -1170 0 1 {name=l248 sig_type=std_logic lab=PREBN_B}
C {devices/lab_pin.sym} 3340 -1230 0 1 {name=l249 sig_type=std_logic lab=PREBN_B_stack1}
C {devices/lab_pin.sym} 3300 -1200 0 0 {name=l250 sig_type=std_logic lab=RCLK_EARLY_B}
C {devices/lab_pin.sym} 3340 -1200 0 1 {name=l251 sig_type=std_logic lab=VDD}
T {series pair, 2x for stack} 3430 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3320 -1000 0 0 {name=MPPRECHARGE1_B L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3340 -970 0 1 {name=l252 sig_type=std_logic lab=PREBN_B_stack1}
C {devices/lab_pin.sym} 3340 -1030 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3300 -1000 0 0 {name=l254 sig_type=std_logic lab=RQ_B}
C {devices/lab_pin.sym} 3340 -1000 0 1 {name=l255 sig_type=std_logic lab=VDD}
T {series pair, 2x for stack} 3430 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -800 0 0 {name=MNPRECHARGE0_B L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 -830 0 1 {name=l256 sig_type=std_logic lab=PREBN_B}
C {devices/lab_pin.sym} 3340 -770 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 -800 0 0 {name=l258 sig_type=std_logic lab=RCLK_EARLY_B}
C {devices/lab_pin.sym} 3340 -800 0 1 {name=l259 sig_type=std_logic lab=VSS}
T {fast PREB_B rise, 12 um load} 3430 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -600 0 0 {name=MNPRECHARGE1_B L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 -630 0 1 {name=l260 sig_type=std_logic lab=PREBN_B}
C {devices/lab_pin.sym} 3340 -570 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 -600 0 0 {name=l262 sig_type=std_logic lab=RQ_B}
C {devices/lab_pin.sym} 3340 -600 0 1 {name=l263 sig_type=std_logic lab=VSS}
T {fast PREB_B rise, 12 um load} 3430 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3320 -400 0 0 {name=MPPRECHARGE_B L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3340 -370 0 1 {name=l264 sig_type=std_logic lab=PREB_B}
C {devices/lab_pin.sym} 3340 -430 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3300 -400 0 0 {name=l266 sig_type=std_logic lab=PREBN_B}
C {devices/lab_pin.sym} 3340 -400 0 1 {name=l267 sig_type=std_logic lab=VDD}
T {32 precharge gates + 15 fF} 3430 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -200 0 0 {name=MNPRECHARGE_B L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 -230 0 1 {name=l268 sig_type=std_logic lab=PREB_B}
C {devices/lab_pin.sym} 3340 -170 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 -200 0 0 {name=l270 sig_type=std_logic lab=PREBN_B}
C {devices/lab_pin.sym} 3340 -200 0 1 {name=l271 sig_type=std_logic lab=VSS}
T {fall after replica, 80 fF} 3430 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3840 -1200 0 0 {name=MPEARLY L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3860 -1170 0 1 {name=l300 sig_type=std_logic lab=RCLK_EARLY}
C {devices/lab_pin.sym} 3860 -1230 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 -1200 0 0 {name=l302 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 3860 -1200 0 1 {name=l303 sig_type=std_logic lab=VDD}
T {early RCLK for the precharge NOR} 3950 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -1000 0 0 {name=MNEARLY L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -1030 0 1 {name=l304 sig_type=std_logic lab=RCLK_EARLY}
C {devices/lab_pin.sym} 3860 -970 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 -1000 0 0 {name=l306 sig_type=std_logic lab=RCLKB}
C {devices/lab_pin.sym} 3860 -1000 0 1 {name=l307 sig_type=std_logic lab=VSS}
T {early RCLK for the precharge NOR} 3950 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3840 -800 0 0 {name=MPDELAY L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3860 -770 0 1 {name=l308 sig_type=std_logic lab=RCLKB_DELAYED}
C {devices/lab_pin.sym} 3860 -830 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 -800 0 0 {name=l310 sig_type=std_logic lab=RCLK_EARLY}
C {devices/lab_pin.sym} 3860 -800 0 1 {name=l311 sig_type=std_logic lab=VDD}
T {small: holds the word lines behind PREB} 3950 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -600 0 0 {name=MNDELAY L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -630 0 1 {name=l312 sig_type=std_logic lab=RCLKB_DELAYED}
C {devices/lab_pin.sym} 3860 -570 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 -600 0 0 {name=l314 sig_type=std_logic lab=RCLK_EARLY}
C {devices/lab_pin.sym} 3860 -600 0 1 {name=l315 sig_type=std_logic lab=VSS}
T {small: holds the word lines behind PREB} 3950 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3840 -400 0 0 {name=MPEARLY_B L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3860 -370 0 1 {name=l316 sig_type=std_logic lab=RCLK_EARLY_B}
C {devices/lab_pin.sym} 3860 -430 0 1 {name=l317 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 -400 0 0 {name=l318 sig_type=std_logic lab=RCLKB_B}
C {devices/lab_pin.sym} 3860 -400 0 1 {name=l319 sig_type=std_logic lab=VDD}
T {early RCLK for the precharge NOR} 3950 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -200 0 0 {name=MNEARLY_B L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -230 0 1 {name=l320 sig_type=std_logic lab=RCLK_EARLY_B}
C {devices/lab_pin.sym} 3860 -170 0 1 {name=l321 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 -200 0 0 {name=l322 sig_type=std_logic lab=RCLKB_B}
C {devices/lab_pin.sym} 3860 -200 0 1 {name=l323 sig_type=std_logic lab=VSS}
T {early RCLK for the precharge NOR} 3950 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3840 0 0 0 {name=MPDELAY_B L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3860 30 0 1 {name=l324 sig_type=std_logic lab=RCLKB_DELAYED_B}
C {devices/lab_pin.sym} 3860 -30 0 1 {name=l325 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l326 sig_type=std_logic lab=RCLK_EARLY_B}
C {devices/lab_pin.sym} 3860 0 0 1 {name=l327 sig_type=std_logic lab=VDD}
T {small: holds the word lines behind PREB} 3950 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 200 0 0 {name=MNDELAY_B L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 170 0 1 {name=l328 sig_type=std_logic lab=RCLKB_DELAYED_B}
C {devices/lab_pin.sym} 3860 230 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 200 0 0 {name=l330 sig_type=std_logic lab=RCLK_EARLY_B}
C {devices/lab_pin.sym} 3860 200 0 1 {name=l331 sig_type=std_logic lab=VSS}
T {small: holds the word lines behind PREB} 3950 180 0 0 0.25 0.25 {}
T {PREB follows RCLK_EARLY, two inverters ahead of the decoders' RCLK, so the precharge is off well before a word line rises} 3840 -1300 0 0 0.3 0.3 {}
