v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {curkey_out_latch: Q follows GBL while LE is high, holds while LE is low} -200 -1400 0 0 0.5 0.5 {}
T {PMOS are high-threshold: a minimum-length standard PMOS leaks about 0.2 uA/um at ff, 1.98 V, 125 C} -200 -1360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -1200 0 0 {name=p1 lab=GBL}
C {devices/ipin.sym} -200 -1160 0 0 {name=p2 lab=LE}
C {devices/opin.sym} -200 -1120 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -200 -1080 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -1040 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1200 0 0 {name=MPLB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l6 sig_type=std_logic lab=LEB}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l8 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {local LE inverter, small LE load} 310 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=MNLB L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l10 sig_type=std_logic lab=LEB}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l12 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {local LE inverter, small LE load} 310 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -800 0 0 {name=MPI0 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l14 sig_type=std_logic lab=INX}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l16 sig_type=std_logic lab=GBL}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {input stack, 2x NMOS for mobility} 310 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -600 0 0 {name=MPI1 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l18 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l19 sig_type=std_logic lab=INX}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l20 sig_type=std_logic lab=LEB}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {pass side, opens with LEB} 310 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MNI1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l22 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l23 sig_type=std_logic lab=INY}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l24 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {pass side, opens with LE} 310 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNI0 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l26 sig_type=std_logic lab=INY}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l28 sig_type=std_logic lab=GBL}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {input stack, light GBL load} 310 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MPQ L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l30 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l32 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 220 0 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {output, drives 20 fF on Q} 310 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNQ L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l34 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l36 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 220 200 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {output, drives 20 fF on Q} 310 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -1200 0 0 {name=MPK0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -1170 0 1 {name=l38 sig_type=std_logic lab=KPX}
C {devices/lab_pin.sym} 740 -1230 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -1200 0 0 {name=l40 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 740 -1200 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {keeper, minimum} 830 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -1000 0 0 {name=MPK1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -970 0 1 {name=l42 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 740 -1030 0 1 {name=l43 sig_type=std_logic lab=KPX}
C {devices/lab_pin.sym} 700 -1000 0 0 {name=l44 sig_type=std_logic lab=LE}
C {devices/lab_pin.sym} 740 -1000 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {keeper, off while transparent} 830 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -800 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -830 0 1 {name=l46 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 740 -770 0 1 {name=l47 sig_type=std_logic lab=KNX}
C {devices/lab_pin.sym} 700 -800 0 0 {name=l48 sig_type=std_logic lab=LEB}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {keeper, off while transparent} 830 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -600 0 0 {name=MNK0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l50 sig_type=std_logic lab=KNX}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l52 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {keeper, minimum} 830 -620 0 0 0.25 0.25 {}
