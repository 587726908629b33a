v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {curkey_bitcell: 10T cell, two decoupled read stacks} -200 -1400 0 0 0.5 0.5 {}
T {PMOS are high-threshold: a minimum-length standard PMOS leaks about 0.2 uA/um at ff, 1.98 V, 125 C} -200 -1360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -1200 0 0 {name=p1 lab=RWL}
C {devices/ipin.sym} -200 -1160 0 0 {name=p2 lab=RWLB}
C {devices/ipin.sym} -200 -1120 0 0 {name=p3 lab=WWL}
C {devices/iopin.sym} -200 -1080 0 0 {name=p4 lab=WBL}
C {devices/iopin.sym} -200 -1040 0 0 {name=p5 lab=WBLB}
C {devices/iopin.sym} -200 -1000 0 0 {name=p6 lab=LBL}
C {devices/iopin.sym} -200 -960 0 0 {name=p7 lab=LBL_B}
C {devices/iopin.sym} -200 -920 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 -880 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1200 0 0 {name=MPU0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l8 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l10 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {pull-up, weakest so writes win} 310 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1000 0 0 {name=MPU1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l12 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l14 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {pull-up, weakest so writes win} 310 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -800 0 0 {name=MPD0 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l16 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l18 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {pull-down, 1.5x access: no flip with WWL high} 310 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MPD1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l20 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l22 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {pull-down, 1.5x access: no flip with WWL high} 310 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MAX0 L=0.15 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l24 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l25 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l26 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {write access, beats pull-up at fs 1.62 V} 310 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MAX1 L=0.15 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l28 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l29 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l30 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {write access, beats pull-up at fs 1.62 V} 310 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MRW L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l32 sig_type=std_logic lab=LBL}
C {devices/lab_pin.sym} 220 30 0 1 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l34 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 220 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {read word device, LBL side: 0.65 ns worst budget} 310 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MRD L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l36 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {read data device, S high discharges LBL} 310 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MRWB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l40 sig_type=std_logic lab=LBL_B}
C {devices/lab_pin.sym} 220 430 0 1 {name=l41 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 180 400 0 0 {name=l42 sig_type=std_logic lab=RWLB}
C {devices/lab_pin.sym} 220 400 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {port B word device, same as port A} 310 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MRDB L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l44 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 220 630 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l46 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 600 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {port B data device on S: same polarity as A} 310 580 0 0 0.25 0.25 {}
