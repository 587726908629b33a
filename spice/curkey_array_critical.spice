* curkey_array, critical view: real cells only on word 0 and in column 15
* The other cells are lumped as loads: off devices carry their junction and leakage onto
* the bit lines, and gate devices their gate charge onto the word lines.

.subckt curkey_column_row0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB PREB T TB GBL VDD VSS
xcell0 RWL0 WWL0 WBL WBLB LBL0 VDD VSS curkey_bitcell
xlbl0 PREB T TB LBL0 VDD VSS curkey_lbl
xlbl1 PREB T TB LBL1 VDD VSS curkey_lbl
xgbl LBL0 LBL1 GBL VDD VSS curkey_gbl_driver

* seven and eight read stacks, as one off read device each
xstack0 LBL0 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xstack1 LBL1 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* fifteen write access drains on each write bit line
xaccess0 WBL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8.25 nf=1 ad=2.3925 as=2.3925 pd=17.08 ps=17.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xaccess1 WBLB VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8.25 nf=1 ad=2.3925 as=2.3925 pd=17.08 ps=17.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* wiring of a drawn column, from its extraction
clbl0 LBL0 VSS 10f
clbl1 LBL1 VSS 10f
cgbl GBL VSS 8.6f
cwbl WBL VSS 12.5f
cwblb WBLB VSS 16.2f
.ends curkey_column_row0

.subckt curkey_array RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL0
+ WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2
+ WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 PREB T TB GBL0
+ GBL1 GBL2 GBL3 GBL4 GBL5 GBL6 GBL7 GBL8 GBL9 GBL10 GBL11 GBL12 GBL13 GBL14 GBL15 VDD VSS

* columns 0 to 14 with word 0 only, column 15 whole
xcolumn0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL0 WBLB0 PREB T
+ TB GBL0 VDD VSS curkey_column_row0
xcolumn1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL1 WBLB1 PREB T
+ TB GBL1 VDD VSS curkey_column_row0
xcolumn2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL2 WBLB2 PREB T
+ TB GBL2 VDD VSS curkey_column_row0
xcolumn3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL3 WBLB3 PREB T
+ TB GBL3 VDD VSS curkey_column_row0
xcolumn4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL4 WBLB4 PREB T
+ TB GBL4 VDD VSS curkey_column_row0
xcolumn5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL5 WBLB5 PREB T
+ TB GBL5 VDD VSS curkey_column_row0
xcolumn6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL6 WBLB6 PREB T
+ TB GBL6 VDD VSS curkey_column_row0
xcolumn7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL7 WBLB7 PREB T
+ TB GBL7 VDD VSS curkey_column_row0
xcolumn8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL8 WBLB8 PREB T
+ TB GBL8 VDD VSS curkey_column_row0
xcolumn9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL9 WBLB9 PREB T
+ TB GBL9 VDD VSS curkey_column_row0
xcolumn10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL10 WBLB10 PREB
+ T TB GBL10 VDD VSS curkey_column_row0
xcolumn11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL11 WBLB11 PREB
+ T TB GBL11 VDD VSS curkey_column_row0
xcolumn12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL12 WBLB12 PREB
+ T TB GBL12 VDD VSS curkey_column_row0
xcolumn13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL13 WBLB13 PREB
+ T TB GBL13 VDD VSS curkey_column_row0
xcolumn14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL14 WBLB14 PREB
+ T TB GBL14 VDD VSS curkey_column_row0
xcolumn15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL15 WBLB15 PREB
+ T TB GBL15 VDD VSS curkey_column

* gates of the fifteen lumped cells on words 1 to 15
xreadgate1 VSS RWL1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate2 VSS RWL2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate3 VSS RWL3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate4 VSS RWL4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate5 VSS RWL5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate6 VSS RWL6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate7 VSS RWL7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate8 VSS RWL8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate9 VSS RWL9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate10 VSS RWL10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate11 VSS RWL11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate12 VSS RWL12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate13 VSS RWL13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate14 VSS RWL14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate15 VSS RWL15 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate1 VSS WWL1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate2 VSS WWL2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate3 VSS WWL3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate4 VSS WWL4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate5 VSS WWL5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate6 VSS WWL6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate7 VSS WWL7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate8 VSS WWL8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate9 VSS WWL9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate10 VSS WWL10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate11 VSS WWL11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate12 VSS WWL12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate13 VSS WWL13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate14 VSS WWL14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xwritegate15 VSS WWL15 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* Wires across the fifteen undrawn columns and the lead-in, 16 pitches of the extracted
* column: 1.9 fF a pitch on a read word line and 2.0 fF on a write word line
crwl0 RWL0 VSS 30f
crwl1 RWL1 VSS 30f
crwl2 RWL2 VSS 30f
crwl3 RWL3 VSS 30f
crwl4 RWL4 VSS 30f
crwl5 RWL5 VSS 30f
crwl6 RWL6 VSS 30f
crwl7 RWL7 VSS 30f
crwl8 RWL8 VSS 30f
crwl9 RWL9 VSS 30f
crwl10 RWL10 VSS 30f
crwl11 RWL11 VSS 30f
crwl12 RWL12 VSS 30f
crwl13 RWL13 VSS 30f
crwl14 RWL14 VSS 30f
crwl15 RWL15 VSS 30f
cwwl0 WWL0 VSS 32f
cwwl1 WWL1 VSS 32f
cwwl2 WWL2 VSS 32f
cwwl3 WWL3 VSS 32f
cwwl4 WWL4 VSS 32f
cwwl5 WWL5 VSS 32f
cwwl6 WWL6 VSS 32f
cwwl7 WWL7 VSS 32f
cwwl8 WWL8 VSS 32f
cwwl9 WWL9 VSS 32f
cwwl10 WWL10 VSS 32f
cwwl11 WWL11 VSS 32f
cwwl12 WWL12 VSS 32f
cwwl13 WWL13 VSS 32f
cwwl14 WWL14 VSS 32f
cwwl15 WWL15 VSS 32f

* precharge and keeper-enable wires, 16 pitches of 5.7, 5.1 and 6.5 fF
cpreb PREB VSS 91f
ct T VSS 82f
ctb TB VSS 104f
.ends curkey_array
