v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {curkey_lbl: local bit line with forced keeper} -200 -1400 0 0 0.5 0.5 {}
T {PMOS are high-threshold: a minimum-length standard PMOS leaks about 0.2 uA/um at ff, 1.98 V, 125 C} -200 -1360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -1200 0 0 {name=p1 lab=PREB}
C {devices/ipin.sym} -200 -1160 0 0 {name=p2 lab=T}
C {devices/ipin.sym} -200 -1120 0 0 {name=p3 lab=TB}
C {devices/iopin.sym} -200 -1080 0 0 {name=p4 lab=LBL}
C {devices/iopin.sym} -200 -1040 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -1000 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1200 0 0 {name=MPRE L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l7 sig_type=std_logic lab=LBL}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l9 sig_type=std_logic lab=PREB}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {precharge, full line in 0.2 ns} 310 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1000 0 0 {name=MKEEP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l11 sig_type=std_logic lab=LBL}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l13 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {keeper, a third of a stack} 310 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -800 0 0 {name=MINP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l17 sig_type=std_logic lab=LBL}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {inverter, drives keeper gate only} 310 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MINN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l21 sig_type=std_logic lab=LBL}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {inverter, beats M1 through gate} 310 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l23 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l24 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l25 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {transmission gate, minimum T load} 310 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -200 0 0 {name=M3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l28 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l29 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {transmission gate, minimum TB load} 310 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=M1 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l31 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l33 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 220 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {holds P, long so OUT stays low} 310 -20 0 0 0.25 0.25 {}
