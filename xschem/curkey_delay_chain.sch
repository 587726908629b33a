v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {curkey_delay_chain: matched current-starved chains RQ to T, RQB to TB} -200 -1400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -200 -1200 0 0 {name=p1 lab=RQ}
C {devices/ipin.sym} -200 -1160 0 0 {name=p2 lab=RQB}
C {devices/ipin.sym} -200 -1120 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -200 -1080 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -200 -1040 0 0 {name=p5 lab=DLY0}
C {devices/ipin.sym} -200 -1000 0 0 {name=p6 lab=DLY1}
C {devices/opin.sym} -200 -960 0 0 {name=p7 lab=T}
C {devices/opin.sym} -200 -920 0 0 {name=p8 lab=TB}
C {devices/iopin.sym} -200 -880 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 -840 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1200 0 0 {name=MPSELECT0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l11 sig_type=std_logic lab=DLY0B}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l13 sig_type=std_logic lab=DLY0}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {static code pin} 310 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=MNSELECT0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 0 1 {name=l15 sig_type=std_logic lab=DLY0B}
C {devices/lab_pin.sym} 220 -970 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l17 sig_type=std_logic lab=DLY0}
C {devices/lab_pin.sym} 220 -1000 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {static code pin} 310 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -800 0 0 {name=MNPASSN0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l19 sig_type=std_logic lab=VBN0}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l20 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l21 sig_type=std_logic lab=DLY0}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {passes VBN, static} 310 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MPPASSN0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l23 sig_type=std_logic lab=VBN0}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l24 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l25 sig_type=std_logic lab=DLY0B}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {passes VBN near VDD} 310 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MNOFFN0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l27 sig_type=std_logic lab=VBN0}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l29 sig_type=std_logic lab=DLY0B}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {leg off when deselected} 310 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPPASSP0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l31 sig_type=std_logic lab=VBP0}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l32 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l33 sig_type=std_logic lab=DLY0B}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {passes VBP, static} 310 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNPASSP0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l35 sig_type=std_logic lab=VBP0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l36 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l37 sig_type=std_logic lab=DLY0}
C {devices/lab_pin.sym} 220 0 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {passes VBP near VSS} 310 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPOFFP0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l39 sig_type=std_logic lab=VBP0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 200 0 0 {name=l41 sig_type=std_logic lab=DLY0}
C {devices/lab_pin.sym} 220 200 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {leg off when deselected} 310 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1200 0 0 {name=MPSELECT1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -1170 0 1 {name=l43 sig_type=std_logic lab=DLY1B}
C {devices/lab_pin.sym} 740 -1230 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -1200 0 0 {name=l45 sig_type=std_logic lab=DLY1}
C {devices/lab_pin.sym} 740 -1200 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {static code pin} 830 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -1000 0 0 {name=MNSELECT1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -1030 0 1 {name=l47 sig_type=std_logic lab=DLY1B}
C {devices/lab_pin.sym} 740 -970 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -1000 0 0 {name=l49 sig_type=std_logic lab=DLY1}
C {devices/lab_pin.sym} 740 -1000 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {static code pin} 830 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -800 0 0 {name=MNPASSN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -830 0 1 {name=l51 sig_type=std_logic lab=VBN1}
C {devices/lab_pin.sym} 740 -770 0 1 {name=l52 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 700 -800 0 0 {name=l53 sig_type=std_logic lab=DLY1}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {passes VBN, static} 830 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -600 0 0 {name=MPPASSN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l55 sig_type=std_logic lab=VBN1}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l56 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l57 sig_type=std_logic lab=DLY1B}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {passes VBN near VDD} 830 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MNOFFN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 1 {name=l59 sig_type=std_logic lab=VBN1}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l61 sig_type=std_logic lab=DLY1B}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {leg off when deselected} 830 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MPPASSP1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l63 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l64 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l65 sig_type=std_logic lab=DLY1B}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {passes VBP, static} 830 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNPASSP1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l67 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 740 30 0 1 {name=l68 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 700 0 0 0 {name=l69 sig_type=std_logic lab=DLY1}
C {devices/lab_pin.sym} 740 0 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {passes VBP near VSS} 830 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MPOFFP1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=l71 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 740 170 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 200 0 0 {name=l73 sig_type=std_logic lab=DLY1}
C {devices/lab_pin.sym} 740 200 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {leg off when deselected} 830 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -1200 0 0 {name=MPTINV0 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -1170 0 1 {name=l75 sig_type=std_logic lab=T_STAGE1}
C {devices/lab_pin.sym} 1260 -1230 0 1 {name=l76 sig_type=std_logic lab=T_SOURCE1}
C {devices/lab_pin.sym} 1220 -1200 0 0 {name=l77 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 1260 -1200 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {switch, small load} 1350 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -1000 0 0 {name=MNTINV0 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -1030 0 1 {name=l79 sig_type=std_logic lab=T_STAGE1}
C {devices/lab_pin.sym} 1260 -970 0 1 {name=l80 sig_type=std_logic lab=T_SINK1}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l81 sig_type=std_logic lab=RQ}
C {devices/lab_pin.sym} 1260 -1000 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {switch, small load} 1350 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -800 0 0 {name=MNTBASE0 L=0.5 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -830 0 1 {name=l83 sig_type=std_logic lab=T_SINK1}
C {devices/lab_pin.sym} 1260 -770 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l85 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1260 -800 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {base leg, 3 units} 1350 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -600 0 0 {name=MNTLEGA0 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l87 sig_type=std_logic lab=T_SINK1}
C {devices/lab_pin.sym} 1260 -570 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l89 sig_type=std_logic lab=VBN0}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {DLY0 leg, 1 unit} 1350 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -400 0 0 {name=MNTLEGB0 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -430 0 1 {name=l91 sig_type=std_logic lab=T_SINK1}
C {devices/lab_pin.sym} 1260 -370 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l93 sig_type=std_logic lab=VBN1}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {DLY1 leg, 2 units} 1350 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=MPTBASE0 L=0.5 W=3.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l95 sig_type=std_logic lab=T_SOURCE1}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l97 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {base leg, 3 units} 1350 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MPTLEGA0 L=0.5 W=1.05 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l99 sig_type=std_logic lab=T_SOURCE1}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l101 sig_type=std_logic lab=VBP0}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {DLY0 leg, 1 unit} 1350 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MPTLEGB0 L=0.5 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l103 sig_type=std_logic lab=T_SOURCE1}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l105 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {DLY1 leg, 2 units} 1350 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -1200 0 0 {name=MPTINV1 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1170 0 1 {name=l107 sig_type=std_logic lab=T_STAGE2}
C {devices/lab_pin.sym} 1780 -1230 0 1 {name=l108 sig_type=std_logic lab=T_SOURCE2}
C {devices/lab_pin.sym} 1740 -1200 0 0 {name=l109 sig_type=std_logic lab=T_STAGE1}
C {devices/lab_pin.sym} 1780 -1200 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {switch, small load} 1870 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -1000 0 0 {name=MNTINV1 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -1030 0 1 {name=l111 sig_type=std_logic lab=T_STAGE2}
C {devices/lab_pin.sym} 1780 -970 0 1 {name=l112 sig_type=std_logic lab=T_SINK2}
C {devices/lab_pin.sym} 1740 -1000 0 0 {name=l113 sig_type=std_logic lab=T_STAGE1}
C {devices/lab_pin.sym} 1780 -1000 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {switch, small load} 1870 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -800 0 0 {name=MNTBASE1 L=0.5 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -830 0 1 {name=l115 sig_type=std_logic lab=T_SINK2}
C {devices/lab_pin.sym} 1780 -770 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -800 0 0 {name=l117 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1780 -800 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {base leg, 3 units} 1870 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -600 0 0 {name=MNTLEGA1 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -630 0 1 {name=l119 sig_type=std_logic lab=T_SINK2}
C {devices/lab_pin.sym} 1780 -570 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -600 0 0 {name=l121 sig_type=std_logic lab=VBN0}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {DLY0 leg, 1 unit} 1870 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -400 0 0 {name=MNTLEGB1 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -430 0 1 {name=l123 sig_type=std_logic lab=T_SINK2}
C {devices/lab_pin.sym} 1780 -370 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l125 sig_type=std_logic lab=VBN1}
C {devices/lab_pin.sym} 1780 -400 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {DLY1 leg, 2 units} 1870 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -200 0 0 {name=MPTBASE1 L=0.5 W=3.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -170 0 1 {name=l127 sig_type=std_logic lab=T_SOURCE2}
C {devices/lab_pin.sym} 1780 -230 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l129 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {base leg, 3 units} 1870 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MPTLEGA1 L=0.5 W=1.05 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l131 sig_type=std_logic lab=T_SOURCE2}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l133 sig_type=std_logic lab=VBP0}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {DLY0 leg, 1 unit} 1870 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=MPTLEGB1 L=0.5 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l135 sig_type=std_logic lab=T_SOURCE2}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l137 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {DLY1 leg, 2 units} 1870 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -1200 0 0 {name=MPTINV2 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1170 0 1 {name=l139 sig_type=std_logic lab=T_STAGE3}
C {devices/lab_pin.sym} 2300 -1230 0 1 {name=l140 sig_type=std_logic lab=T_SOURCE3}
C {devices/lab_pin.sym} 2260 -1200 0 0 {name=l141 sig_type=std_logic lab=T_STAGE2}
C {devices/lab_pin.sym} 2300 -1200 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {switch, small load} 2390 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -1000 0 0 {name=MNTINV2 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1030 0 1 {name=l143 sig_type=std_logic lab=T_STAGE3}
C {devices/lab_pin.sym} 2300 -970 0 1 {name=l144 sig_type=std_logic lab=T_SINK3}
C {devices/lab_pin.sym} 2260 -1000 0 0 {name=l145 sig_type=std_logic lab=T_STAGE2}
C {devices/lab_pin.sym} 2300 -1000 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {switch, small load} 2390 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -800 0 0 {name=MNTBASE2 L=0.5 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -830 0 1 {name=l147 sig_type=std_logic lab=T_SINK3}
C {devices/lab_pin.sym} 2300 -770 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 -800 0 0 {name=l149 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2300 -800 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {base leg, 3 units} 2390 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -600 0 0 {name=MNTLEGA2 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -630 0 1 {name=l151 sig_type=std_logic lab=T_SINK3}
C {devices/lab_pin.sym} 2300 -570 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 -600 0 0 {name=l153 sig_type=std_logic lab=VBN0}
C {devices/lab_pin.sym} 2300 -600 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {DLY0 leg, 1 unit} 2390 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -400 0 0 {name=MNTLEGB2 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -430 0 1 {name=l155 sig_type=std_logic lab=T_SINK3}
C {devices/lab_pin.sym} 2300 -370 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 -400 0 0 {name=l157 sig_type=std_logic lab=VBN1}
C {devices/lab_pin.sym} 2300 -400 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {DLY1 leg, 2 units} 2390 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -200 0 0 {name=MPTBASE2 L=0.5 W=3.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -170 0 1 {name=l159 sig_type=std_logic lab=T_SOURCE3}
C {devices/lab_pin.sym} 2300 -230 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 -200 0 0 {name=l161 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2300 -200 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {base leg, 3 units} 2390 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 0 0 0 {name=MPTLEGA2 L=0.5 W=1.05 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l163 sig_type=std_logic lab=T_SOURCE3}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l165 sig_type=std_logic lab=VBP0}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {DLY0 leg, 1 unit} 2390 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 200 0 0 {name=MPTLEGB2 L=0.5 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l167 sig_type=std_logic lab=T_SOURCE3}
C {devices/lab_pin.sym} 2300 170 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l169 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {DLY1 leg, 2 units} 2390 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1200 0 0 {name=MPTINV3 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1170 0 1 {name=l171 sig_type=std_logic lab=T_STAGE4}
C {devices/lab_pin.sym} 2820 -1230 0 1 {name=l172 sig_type=std_logic lab=T_SOURCE4}
C {devices/lab_pin.sym} 2780 -1200 0 0 {name=l173 sig_type=std_logic lab=T_STAGE3}
C {devices/lab_pin.sym} 2820 -1200 0 1 {name=l174 sig_type=std_logic lab=VDD}
T {switch, small load} 2910 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -1000 0 0 {name=MNTINV3 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -1030 0 1 {name=l175 sig_type=std_logic lab=T_STAGE4}
C {devices/lab_pin.sym} 2820 -970 0 1 {name=l176 sig_type=std_logic lab=T_SINK4}
C {devices/lab_pin.sym} 2780 -1000 0 0 {name=l177 sig_type=std_logic lab=T_STAGE3}
C {devices/lab_pin.sym} 2820 -1000 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {switch, small load} 2910 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -800 0 0 {name=MNTBASE3 L=0.5 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -830 0 1 {name=l179 sig_type=std_logic lab=T_SINK4}
C {devices/lab_pin.sym} 2820 -770 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 -800 0 0 {name=l181 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2820 -800 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {base leg, 3 units} 2910 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -600 0 0 {name=MNTLEGA3 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l183 sig_type=std_logic lab=T_SINK4}
C {devices/lab_pin.sym} 2820 -570 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l185 sig_type=std_logic lab=VBN0}
C {devices/lab_pin.sym} 2820 -600 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {DLY0 leg, 1 unit} 2910 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 0 {name=MNTLEGB3 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l187 sig_type=std_logic lab=T_SINK4}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l189 sig_type=std_logic lab=VBN1}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {DLY1 leg, 2 units} 2910 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MPTBASE3 L=0.5 W=3.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l191 sig_type=std_logic lab=T_SOURCE4}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l193 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {base leg, 3 units} 2910 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPTLEGA3 L=0.5 W=1.05 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l195 sig_type=std_logic lab=T_SOURCE4}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l197 sig_type=std_logic lab=VBP0}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l198 sig_type=std_logic lab=VDD}
T {DLY0 leg, 1 unit} 2910 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MPTLEGB3 L=0.5 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l199 sig_type=std_logic lab=T_SOURCE4}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l201 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {DLY1 leg, 2 units} 2910 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -1200 0 0 {name=MPTBUFFERA L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 -1170 0 1 {name=l203 sig_type=std_logic lab=T_BUFFER}
C {devices/lab_pin.sym} 3340 -1230 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3300 -1200 0 0 {name=l205 sig_type=std_logic lab=T_STAGE4}
C {devices/lab_pin.sym} 3340 -1200 0 1 {name=l206 sig_type=std_logic lab=VDD}
T {drives output stage} 3430 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -1000 0 0 {name=MNTBUFFERA L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 -1030 0 1 {name=l207 sig_type=std_logic lab=T_BUFFER}
C {devices/lab_pin.sym} 3340 -970 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 -1000 0 0 {name=l209 sig_type=std_logic lab=T_STAGE4}
C {devices/lab_pin.sym} 3340 -1000 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {drives output stage} 3430 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -800 0 0 {name=MPTBUFFER L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 -770 0 1 {name=l211 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 3340 -830 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3300 -800 0 0 {name=l213 sig_type=std_logic lab=T_BUFFER}
C {devices/lab_pin.sym} 3340 -800 0 1 {name=l214 sig_type=std_logic lab=VDD}
T {32 keeper gates + 15 fF} 3430 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -600 0 0 {name=MNTBUFFER L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 -630 0 1 {name=l215 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 3340 -570 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 -600 0 0 {name=l217 sig_type=std_logic lab=T_BUFFER}
C {devices/lab_pin.sym} 3340 -600 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {32 keeper gates + 15 fF} 3430 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -400 0 0 {name=MPTBINV0 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 -370 0 1 {name=l219 sig_type=std_logic lab=TB_STAGE1}
C {devices/lab_pin.sym} 3340 -430 0 1 {name=l220 sig_type=std_logic lab=TB_SOURCE1}
C {devices/lab_pin.sym} 3300 -400 0 0 {name=l221 sig_type=std_logic lab=RQB}
C {devices/lab_pin.sym} 3340 -400 0 1 {name=l222 sig_type=std_logic lab=VDD}
T {switch, small load} 3430 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -200 0 0 {name=MNTBINV0 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 -230 0 1 {name=l223 sig_type=std_logic lab=TB_STAGE1}
C {devices/lab_pin.sym} 3340 -170 0 1 {name=l224 sig_type=std_logic lab=TB_SINK1}
C {devices/lab_pin.sym} 3300 -200 0 0 {name=l225 sig_type=std_logic lab=RQB}
C {devices/lab_pin.sym} 3340 -200 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {switch, small load} 3430 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 0 0 0 {name=MNTBBASE0 L=0.5 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 -30 0 1 {name=l227 sig_type=std_logic lab=TB_SINK1}
C {devices/lab_pin.sym} 3340 30 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 0 0 0 {name=l229 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3340 0 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {base leg, 3 units} 3430 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 200 0 0 {name=MNTBLEGA0 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 170 0 1 {name=l231 sig_type=std_logic lab=TB_SINK1}
C {devices/lab_pin.sym} 3340 230 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 200 0 0 {name=l233 sig_type=std_logic lab=VBN0}
C {devices/lab_pin.sym} 3340 200 0 1 {name=l234 sig_type=std_logic lab=VSS}
T {DLY0 leg, 1 unit} 3430 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -1200 0 0 {name=MNTBLEGB0 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -1230 0 1 {name=l235 sig_type=std_logic lab=TB_SINK1}
C {devices/lab_pin.sym} 3860 -1170 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 -1200 0 0 {name=l237 sig_type=std_logic lab=VBN1}
C {devices/lab_pin.sym} 3860 -1200 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {DLY1 leg, 2 units} 3950 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -1000 0 0 {name=MPTBBASE0 L=0.5 W=3.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -970 0 1 {name=l239 sig_type=std_logic lab=TB_SOURCE1}
C {devices/lab_pin.sym} 3860 -1030 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 -1000 0 0 {name=l241 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 3860 -1000 0 1 {name=l242 sig_type=std_logic lab=VDD}
T {base leg, 3 units} 3950 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -800 0 0 {name=MPTBLEGA0 L=0.5 W=1.05 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -770 0 1 {name=l243 sig_type=std_logic lab=TB_SOURCE1}
C {devices/lab_pin.sym} 3860 -830 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 -800 0 0 {name=l245 sig_type=std_logic lab=VBP0}
C {devices/lab_pin.sym} 3860 -800 0 1 {name=l246 sig_type=std_logic lab=VDD}
T {DLY0 leg, 1 unit} 3950 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -600 0 0 {name=MPTBLEGB0 L=0.5 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -570 0 1 {name=l247 sig_type=std_logic lab=TB_SOURCE1}
C {devices/lab_pin.sym} 3860 -630 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 -600 0 0 {name=l249 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 3860 -600 0 1 {name=l250 sig_type=std_logic lab=VDD}
T {DLY1 leg, 2 units} 3950 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -400 0 0 {name=MPTBINV1 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -370 0 1 {name=l251 sig_type=std_logic lab=TB_STAGE2}
C {devices/lab_pin.sym} 3860 -430 0 1 {name=l252 sig_type=std_logic lab=TB_SOURCE2}
C {devices/lab_pin.sym} 3820 -400 0 0 {name=l253 sig_type=std_logic lab=TB_STAGE1}
C {devices/lab_pin.sym} 3860 -400 0 1 {name=l254 sig_type=std_logic lab=VDD}
T {switch, small load} 3950 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -200 0 0 {name=MNTBINV1 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -230 0 1 {name=l255 sig_type=std_logic lab=TB_STAGE2}
C {devices/lab_pin.sym} 3860 -170 0 1 {name=l256 sig_type=std_logic lab=TB_SINK2}
C {devices/lab_pin.sym} 3820 -200 0 0 {name=l257 sig_type=std_logic lab=TB_STAGE1}
C {devices/lab_pin.sym} 3860 -200 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {switch, small load} 3950 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 0 0 0 {name=MNTBBASE1 L=0.5 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -30 0 1 {name=l259 sig_type=std_logic lab=TB_SINK2}
C {devices/lab_pin.sym} 3860 30 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l261 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3860 0 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {base leg, 3 units} 3950 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 200 0 0 {name=MNTBLEGA1 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 170 0 1 {name=l263 sig_type=std_logic lab=TB_SINK2}
C {devices/lab_pin.sym} 3860 230 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 200 0 0 {name=l265 sig_type=std_logic lab=VBN0}
C {devices/lab_pin.sym} 3860 200 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {DLY0 leg, 1 unit} 3950 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 -1200 0 0 {name=MNTBLEGB1 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -1230 0 1 {name=l267 sig_type=std_logic lab=TB_SINK2}
C {devices/lab_pin.sym} 4380 -1170 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4340 -1200 0 0 {name=l269 sig_type=std_logic lab=VBN1}
C {devices/lab_pin.sym} 4380 -1200 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {DLY1 leg, 2 units} 4470 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4360 -1000 0 0 {name=MPTBBASE1 L=0.5 W=3.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -970 0 1 {name=l271 sig_type=std_logic lab=TB_SOURCE2}
C {devices/lab_pin.sym} 4380 -1030 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4340 -1000 0 0 {name=l273 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 4380 -1000 0 1 {name=l274 sig_type=std_logic lab=VDD}
T {base leg, 3 units} 4470 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4360 -800 0 0 {name=MPTBLEGA1 L=0.5 W=1.05 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -770 0 1 {name=l275 sig_type=std_logic lab=TB_SOURCE2}
C {devices/lab_pin.sym} 4380 -830 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4340 -800 0 0 {name=l277 sig_type=std_logic lab=VBP0}
C {devices/lab_pin.sym} 4380 -800 0 1 {name=l278 sig_type=std_logic lab=VDD}
T {DLY0 leg, 1 unit} 4470 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4360 -600 0 0 {name=MPTBLEGB1 L=0.5 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -570 0 1 {name=l279 sig_type=std_logic lab=TB_SOURCE2}
C {devices/lab_pin.sym} 4380 -630 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4340 -600 0 0 {name=l281 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 4380 -600 0 1 {name=l282 sig_type=std_logic lab=VDD}
T {DLY1 leg, 2 units} 4470 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4360 -400 0 0 {name=MPTBINV2 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -370 0 1 {name=l283 sig_type=std_logic lab=TB_STAGE3}
C {devices/lab_pin.sym} 4380 -430 0 1 {name=l284 sig_type=std_logic lab=TB_SOURCE3}
C {devices/lab_pin.sym} 4340 -400 0 0 {name=l285 sig_type=std_logic lab=TB_STAGE2}
C {devices/lab_pin.sym} 4380 -400 0 1 {name=l286 sig_type=std_logic lab=VDD}
T {switch, small load} 4470 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 -200 0 0 {name=MNTBINV2 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -230 0 1 {name=l287 sig_type=std_logic lab=TB_STAGE3}
C {devices/lab_pin.sym} 4380 -170 0 1 {name=l288 sig_type=std_logic lab=TB_SINK3}
C {devices/lab_pin.sym} 4340 -200 0 0 {name=l289 sig_type=std_logic lab=TB_STAGE2}
C {devices/lab_pin.sym} 4380 -200 0 1 {name=l290 sig_type=std_logic lab=VSS}
T {switch, small load} 4470 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 0 0 0 {name=MNTBBASE2 L=0.5 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -30 0 1 {name=l291 sig_type=std_logic lab=TB_SINK3}
C {devices/lab_pin.sym} 4380 30 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4340 0 0 0 {name=l293 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 4380 0 0 1 {name=l294 sig_type=std_logic lab=VSS}
T {base leg, 3 units} 4470 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 200 0 0 {name=MNTBLEGA2 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 170 0 1 {name=l295 sig_type=std_logic lab=TB_SINK3}
C {devices/lab_pin.sym} 4380 230 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4340 200 0 0 {name=l297 sig_type=std_logic lab=VBN0}
C {devices/lab_pin.sym} 4380 200 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {DLY0 leg, 1 unit} 4470 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4880 -1200 0 0 {name=MNTBLEGB2 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -1230 0 1 {name=l299 sig_type=std_logic lab=TB_SINK3}
C {devices/lab_pin.sym} 4900 -1170 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4860 -1200 0 0 {name=l301 sig_type=std_logic lab=VBN1}
C {devices/lab_pin.sym} 4900 -1200 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {DLY1 leg, 2 units} 4990 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4880 -1000 0 0 {name=MPTBBASE2 L=0.5 W=3.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -970 0 1 {name=l303 sig_type=std_logic lab=TB_SOURCE3}
C {devices/lab_pin.sym} 4900 -1030 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4860 -1000 0 0 {name=l305 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 4900 -1000 0 1 {name=l306 sig_type=std_logic lab=VDD}
T {base leg, 3 units} 4990 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4880 -800 0 0 {name=MPTBLEGA2 L=0.5 W=1.05 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -770 0 1 {name=l307 sig_type=std_logic lab=TB_SOURCE3}
C {devices/lab_pin.sym} 4900 -830 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4860 -800 0 0 {name=l309 sig_type=std_logic lab=VBP0}
C {devices/lab_pin.sym} 4900 -800 0 1 {name=l310 sig_type=std_logic lab=VDD}
T {DLY0 leg, 1 unit} 4990 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4880 -600 0 0 {name=MPTBLEGB2 L=0.5 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -570 0 1 {name=l311 sig_type=std_logic lab=TB_SOURCE3}
C {devices/lab_pin.sym} 4900 -630 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4860 -600 0 0 {name=l313 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 4900 -600 0 1 {name=l314 sig_type=std_logic lab=VDD}
T {DLY1 leg, 2 units} 4990 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4880 -400 0 0 {name=MPTBINV3 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -370 0 1 {name=l315 sig_type=std_logic lab=TB_STAGE4}
C {devices/lab_pin.sym} 4900 -430 0 1 {name=l316 sig_type=std_logic lab=TB_SOURCE4}
C {devices/lab_pin.sym} 4860 -400 0 0 {name=l317 sig_type=std_logic lab=TB_STAGE3}
C {devices/lab_pin.sym} 4900 -400 0 1 {name=l318 sig_type=std_logic lab=VDD}
T {switch, small load} 4990 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4880 -200 0 0 {name=MNTBINV3 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -230 0 1 {name=l319 sig_type=std_logic lab=TB_STAGE4}
C {devices/lab_pin.sym} 4900 -170 0 1 {name=l320 sig_type=std_logic lab=TB_SINK4}
C {devices/lab_pin.sym} 4860 -200 0 0 {name=l321 sig_type=std_logic lab=TB_STAGE3}
C {devices/lab_pin.sym} 4900 -200 0 1 {name=l322 sig_type=std_logic lab=VSS}
T {switch, small load} 4990 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4880 0 0 0 {name=MNTBBASE3 L=0.5 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -30 0 1 {name=l323 sig_type=std_logic lab=TB_SINK4}
C {devices/lab_pin.sym} 4900 30 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4860 0 0 0 {name=l325 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 4900 0 0 1 {name=l326 sig_type=std_logic lab=VSS}
T {base leg, 3 units} 4990 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4880 200 0 0 {name=MNTBLEGA3 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4900 170 0 1 {name=l327 sig_type=std_logic lab=TB_SINK4}
C {devices/lab_pin.sym} 4900 230 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4860 200 0 0 {name=l329 sig_type=std_logic lab=VBN0}
C {devices/lab_pin.sym} 4900 200 0 1 {name=l330 sig_type=std_logic lab=VSS}
T {DLY0 leg, 1 unit} 4990 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -1200 0 0 {name=MNTBLEGB3 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -1230 0 1 {name=l331 sig_type=std_logic lab=TB_SINK4}
C {devices/lab_pin.sym} 5420 -1170 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5380 -1200 0 0 {name=l333 sig_type=std_logic lab=VBN1}
C {devices/lab_pin.sym} 5420 -1200 0 1 {name=l334 sig_type=std_logic lab=VSS}
T {DLY1 leg, 2 units} 5510 -1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -1000 0 0 {name=MPTBBASE3 L=0.5 W=3.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -970 0 1 {name=l335 sig_type=std_logic lab=TB_SOURCE4}
C {devices/lab_pin.sym} 5420 -1030 0 1 {name=l336 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5380 -1000 0 0 {name=l337 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 5420 -1000 0 1 {name=l338 sig_type=std_logic lab=VDD}
T {base leg, 3 units} 5510 -1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -800 0 0 {name=MPTBLEGA3 L=0.5 W=1.05 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -770 0 1 {name=l339 sig_type=std_logic lab=TB_SOURCE4}
C {devices/lab_pin.sym} 5420 -830 0 1 {name=l340 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5380 -800 0 0 {name=l341 sig_type=std_logic lab=VBP0}
C {devices/lab_pin.sym} 5420 -800 0 1 {name=l342 sig_type=std_logic lab=VDD}
T {DLY0 leg, 1 unit} 5510 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -600 0 0 {name=MPTBLEGB3 L=0.5 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -570 0 1 {name=l343 sig_type=std_logic lab=TB_SOURCE4}
C {devices/lab_pin.sym} 5420 -630 0 1 {name=l344 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5380 -600 0 0 {name=l345 sig_type=std_logic lab=VBP1}
C {devices/lab_pin.sym} 5420 -600 0 1 {name=l346 sig_type=std_logic lab=VDD}
T {DLY1 leg, 2 units} 5510 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -400 0 0 {name=MPTBBUFFERA L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -370 0 1 {name=l347 sig_type=std_logic lab=TB_BUFFER}
C {devices/lab_pin.sym} 5420 -430 0 1 {name=l348 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5380 -400 0 0 {name=l349 sig_type=std_logic lab=TB_STAGE4}
C {devices/lab_pin.sym} 5420 -400 0 1 {name=l350 sig_type=std_logic lab=VDD}
T {drives output stage} 5510 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -200 0 0 {name=MNTBBUFFERA L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -230 0 1 {name=l351 sig_type=std_logic lab=TB_BUFFER}
C {devices/lab_pin.sym} 5420 -170 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5380 -200 0 0 {name=l353 sig_type=std_logic lab=TB_STAGE4}
C {devices/lab_pin.sym} 5420 -200 0 1 {name=l354 sig_type=std_logic lab=VSS}
T {drives output stage} 5510 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 0 0 0 {name=MPTBBUFFER L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 30 0 1 {name=l355 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 5420 -30 0 1 {name=l356 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l357 sig_type=std_logic lab=TB_BUFFER}
C {devices/lab_pin.sym} 5420 0 0 1 {name=l358 sig_type=std_logic lab=VDD}
T {32 gate PMOS + 15 fF} 5510 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 200 0 0 {name=MNTBBUFFER L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 170 0 1 {name=l359 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 5420 230 0 1 {name=l360 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5380 200 0 0 {name=l361 sig_type=std_logic lab=TB_BUFFER}
C {devices/lab_pin.sym} 5420 200 0 1 {name=l362 sig_type=std_logic lab=VSS}
T {32 gate PMOS + 15 fF} 5510 180 0 0 0.25 0.25 {}
