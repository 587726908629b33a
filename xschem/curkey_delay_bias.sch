v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {curkey_delay_bias: gated NMOS-tracking reference for the delay chain} -200 -1400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -200 -1200 0 0 {name=p1 lab=RE}
C {devices/ipin.sym} -200 -1160 0 0 {name=p2 lab=REL}
C {devices/ipin.sym} -200 -1120 0 0 {name=p3 lab=WEL}
C {devices/ipin.sym} -200 -1080 0 0 {name=p4 lab=T}
C {devices/opin.sym} -200 -1040 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -200 -1000 0 0 {name=p6 lab=VBP}
C {devices/iopin.sym} -200 -960 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 -920 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1200 0 0 {name=MPWINDOW L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l8 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l10 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {one gate load on T} 310 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=MNWINDOW L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l12 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l14 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {one gate load on T} 310 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MPENABLEA L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l16 sig_type=std_logic lab=ENABLE_STACK}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l18 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {AOI31, static path} 310 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MPENABLEB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l20 sig_type=std_logic lab=ENABLE_STACK}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l22 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {AOI31, static path} 310 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPENABLEC L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l24 sig_type=std_logic lab=ENABLEB}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l25 sig_type=std_logic lab=ENABLE_STACK}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l26 sig_type=std_logic lab=RE}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {AOI31, static path} 310 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNENABLEA L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l28 sig_type=std_logic lab=ENABLEB}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l29 sig_type=std_logic lab=ENABLE_NSTACK}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l30 sig_type=std_logic lab=REL}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {AOI31, static path} 310 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNENABLEB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l32 sig_type=std_logic lab=ENABLE_NSTACK}
C {devices/lab_pin.sym} 220 30 0 1 {name=l33 sig_type=std_logic lab=ENABLE_NSTACK2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l34 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {AOI31, static path} 310 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNENABLEC L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l36 sig_type=std_logic lab=ENABLEB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=RE}
C {devices/lab_pin.sym} 220 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {AOI31, static path} 310 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -1200 0 0 {name=MPENABLE L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -1170 0 1 {name=l40 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 740 -1230 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -1200 0 0 {name=l42 sig_type=std_logic lab=ENABLEB}
C {devices/lab_pin.sym} 740 -1200 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {drives enable switches, high-threshold} 830 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -1000 0 0 {name=MNENABLE L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -1030 0 1 {name=l44 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 740 -970 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -1000 0 0 {name=l46 sig_type=std_logic lab=ENABLEB}
C {devices/lab_pin.sym} 740 -1000 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {drives enable switches} 830 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -800 0 0 {name=MPREFERENCE L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -770 0 1 {name=l48 sig_type=std_logic lab=REFERENCE_TOP}
C {devices/lab_pin.sym} 740 -830 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -800 0 0 {name=l50 sig_type=std_logic lab=ENABLEB}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {enable switch, small drop} 830 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -600 0 0 {name=MNTOP L=0.5 W=3.33 nf=1 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l52 sig_type=std_logic lab=REFERENCE_TOP}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l53 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l54 sig_type=std_logic lab=REFERENCE_TOP}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {low-threshold, keeps cold current} 830 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MNBOTTOM L=0.5 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 1 {name=l56 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l57 sig_type=std_logic lab=REFERENCE_SINK}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {mirror diode, 4 chain units} 830 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=MNREFERENCE L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l60 sig_type=std_logic lab=REFERENCE_SINK}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l62 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {enable switch, small drop} 830 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNMIRROR L=0.5 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l64 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 740 30 0 1 {name=l65 sig_type=std_logic lab=MIRROR_SINK}
C {devices/lab_pin.sym} 700 0 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 740 0 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {copies reference to PMOS side} 830 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNMIRRORSWITCH L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l68 sig_type=std_logic lab=MIRROR_SINK}
C {devices/lab_pin.sym} 740 230 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 200 0 0 {name=l70 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 740 200 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {enable switch, small drop} 830 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -1200 0 0 {name=MPDIODE L=0.25 W=1.575 nf=1 ad=0.4567 as=0.4567 pd=3.73 ps=3.73 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -1170 0 1 {name=l72 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1260 -1230 0 1 {name=l73 sig_type=std_logic lab=DIODE_SOURCE}
C {devices/lab_pin.sym} 1220 -1200 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1260 -1200 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {PMOS diode, 3 chain units} 1350 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -1000 0 0 {name=MPDIODESWITCH L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -970 0 1 {name=l76 sig_type=std_logic lab=DIODE_SOURCE}
C {devices/lab_pin.sym} 1260 -1030 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l78 sig_type=std_logic lab=ENABLEB}
C {devices/lab_pin.sym} 1260 -1000 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {enable switch, high-threshold, small drop} 1350 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -800 0 0 {name=MPOFFTOP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -770 0 1 {name=l80 sig_type=std_logic lab=REFERENCE_TOP}
C {devices/lab_pin.sym} 1260 -830 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l82 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 1260 -800 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {holds node, no path} 1350 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -600 0 0 {name=MPOFFN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -570 0 1 {name=l84 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l86 sig_type=std_logic lab=ENABLE}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {VBN to VDD, 24 gates} 1350 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -400 0 0 {name=MNOFFP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -430 0 1 {name=l88 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1260 -370 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l90 sig_type=std_logic lab=ENABLEB}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {VBP to VSS, 24 gates} 1350 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -200 0 0 {name=MPWRITE L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l100 sig_type=std_logic lab=WELN}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l102 sig_type=std_logic lab=WEL}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {static input, high-threshold for leakage} 1350 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MNWRITE L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l104 sig_type=std_logic lab=WELN}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l106 sig_type=std_logic lab=WEL}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {static input, minimum} 1350 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MPENABLED L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l108 sig_type=std_logic lab=ENABLE_STACK}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l110 sig_type=std_logic lab=WELN}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l111 sig_type=std_logic lab=VDD}
T {AOI31, static path} 1350 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -1200 0 0 {name=MNENABLED L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1230 0 1 {name=l112 sig_type=std_logic lab=ENABLE_NSTACK2}
C {devices/lab_pin.sym} 1780 -1170 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -1200 0 0 {name=l114 sig_type=std_logic lab=WELN}
C {devices/lab_pin.sym} 1780 -1200 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {AOI31, static path} 1870 -1220 0 0 0.25 0.25 {}
