v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {curkey_gbl_driver: static NAND2 onto the global bit line} -200 -1400 0 0 0.5 0.5 {}
T {PMOS are high-threshold: a minimum-length standard PMOS leaks about 0.2 uA/um at ff, 1.98 V, 125 C} -200 -1360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -1200 0 0 {name=p1 lab=LBL0}
C {devices/ipin.sym} -200 -1160 0 0 {name=p2 lab=LBL1}
C {devices/opin.sym} -200 -1120 0 0 {name=p3 lab=GBL}
C {devices/iopin.sym} -200 -1080 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -1040 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1200 0 0 {name=MP0 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l6 sig_type=std_logic lab=GBL}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l8 sig_type=std_logic lab=LBL0}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {pull-up, GBL rise at ss_cold, -40 C with 20 % of its stage left} 310 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1000 0 0 {name=MP1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l10 sig_type=std_logic lab=GBL}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l12 sig_type=std_logic lab=LBL1}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {pull-up, GBL rise at ss_cold, -40 C with 20 % of its stage left} 310 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -800 0 0 {name=MN0 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l14 sig_type=std_logic lab=GBL}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l15 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l16 sig_type=std_logic lab=LBL0}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {stack, trip below mid-rail} 310 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MN1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l18 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l20 sig_type=std_logic lab=LBL1}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {stack, trip below mid-rail} 310 -620 0 0 0.25 0.25 {}
