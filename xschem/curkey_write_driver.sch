v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {curkey_write_driver: WBL = D and WBLB = !D while WDRV is high, both high otherwise} -200 -1400 0 0 0.5 0.5 {}
T {PMOS are high-threshold: a minimum-length standard PMOS leaks about 0.2 uA/um at ff, 1.98 V, 125 C} -200 -1360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -1200 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -1160 0 0 {name=p2 lab=WDRV}
C {devices/opin.sym} -200 -1120 0 0 {name=p3 lab=WBL}
C {devices/opin.sym} -200 -1080 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -200 -1040 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -1000 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1200 0 0 {name=MPDB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l7 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {data inverter, off the write path} 310 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=MNDB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l11 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l13 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {data inverter, minimum} 310 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -800 0 0 {name=MPT0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l15 sig_type=std_logic lab=TRUEB}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l17 sig_type=std_logic lab=WDRV}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {NAND pull-up, light WDRV load} 310 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -600 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l19 sig_type=std_logic lab=TRUEB}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l21 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {NAND pull-up, light WDRV load} 310 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MNT0 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l23 sig_type=std_logic lab=TRUEB}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l24 sig_type=std_logic lab=TRUEX}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l25 sig_type=std_logic lab=WDRV}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {NAND stack, light WDRV load} 310 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNT1 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l27 sig_type=std_logic lab=TRUEX}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l29 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {NAND stack, light WDRV load} 310 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MPT2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l31 sig_type=std_logic lab=TRUEA}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l33 sig_type=std_logic lab=TRUEB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {predriver, fanout about three} 310 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNT2 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l35 sig_type=std_logic lab=TRUEA}
C {devices/lab_pin.sym} 220 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l37 sig_type=std_logic lab=TRUEB}
C {devices/lab_pin.sym} 220 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {predriver, fanout about three} 310 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -1200 0 0 {name=MPT3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -1170 0 1 {name=l39 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 740 -1230 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -1200 0 0 {name=l41 sig_type=std_logic lab=TRUEA}
C {devices/lab_pin.sym} 740 -1200 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {restores WBL high after writes} 830 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -1000 0 0 {name=MNT3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -1030 0 1 {name=l43 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 740 -970 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -1000 0 0 {name=l45 sig_type=std_logic lab=TRUEA}
C {devices/lab_pin.sym} 740 -1000 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {pull-down, 3.6x access at fs} 830 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -800 0 0 {name=MPC0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -770 0 1 {name=l47 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 740 -830 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -800 0 0 {name=l49 sig_type=std_logic lab=WDRV}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {NAND pull-up, light WDRV load} 830 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -600 0 0 {name=MPC1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l51 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l53 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {NAND pull-up, light WDRV load} 830 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MNC0 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 1 {name=l55 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l56 sig_type=std_logic lab=COMPX}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l57 sig_type=std_logic lab=WDRV}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {NAND stack, light WDRV load} 830 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=MNC1 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l59 sig_type=std_logic lab=COMPX}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l61 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {NAND stack, light WDRV load} 830 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MPC2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l63 sig_type=std_logic lab=COMPA}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 0 0 0 {name=l65 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 740 0 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {predriver, fanout about three} 830 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNC2 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l67 sig_type=std_logic lab=COMPA}
C {devices/lab_pin.sym} 740 230 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 200 0 0 {name=l69 sig_type=std_logic lab=COMPB}
C {devices/lab_pin.sym} 740 200 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {predriver, fanout about three} 830 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -1200 0 0 {name=MPC3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -1170 0 1 {name=l71 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 1260 -1230 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -1200 0 0 {name=l73 sig_type=std_logic lab=COMPA}
C {devices/lab_pin.sym} 1260 -1200 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {restores WBLB high after writes} 1350 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -1000 0 0 {name=MNC3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -1030 0 1 {name=l75 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 1260 -970 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l77 sig_type=std_logic lab=COMPA}
C {devices/lab_pin.sym} 1260 -1000 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {pull-down, 3.6x access at fs} 1350 -1020 0 0 0.25 0.25 {}
