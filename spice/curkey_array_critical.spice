* curkey_array, critical view: real cells only on word 0 and in column 15
* The other cells are lumped as loads: off devices carry their junction and leakage onto
* the bit lines, and gate devices their gate charge onto the word lines. The segment-1 local
* bit lines of columns 0 to 14 hold no real cell, so they move alike and are merged into one
* of fifteen-fold devices a port, which carries all fifteen NAND2 inputs.

.subckt curkey_column_row0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12
+ RWLB13 RWLB14 RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 WBL WBLB PREB T TB PREB_B T_B TB_B GBL GBL_B LBL1 LBL_B1 VDD VSS
xcell0 RWL0 RWLB0 WWL0 WBL WBLB LBL0 LBL_B0 VDD VSS curkey_bitcell
xlbl0 PREB T TB LBL0 VDD VSS curkey_lbl
xgbl LBL0 LBL1 GBL VDD VSS curkey_gbl_driver
xlbl_b0 PREB_B T_B TB_B LBL_B0 VDD VSS curkey_lbl
xgbl_b LBL_B0 LBL_B1 GBL_B VDD VSS curkey_gbl_driver

* seven read stacks of segment 0 a port, as one off read device
xstack0 LBL0 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xstack_b0 LBL_B0 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* fifteen write access drains on each write bit line
xaccess0 WBL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8.25 nf=1 ad=2.3925 as=2.3925 pd=17.08 ps=17.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xaccess1 WBLB VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8.25 nf=1 ad=2.3925 as=2.3925 pd=17.08 ps=17.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* wiring of a drawn column, from its extraction
clbl0 LBL0 VSS 9.3f
clbl_b0 LBL_B0 VSS 10.3f
cgbl GBL VSS 10.1f
cgbl_b GBL_B VSS 8.4f
cwbl WBL VSS 13.2f
cwblb WBLB VSS 16.8f
.ends curkey_column_row0

* The supplies come first, as in the full array: ngspice replaces a late port named like a parameter.
.subckt curkey_array VDD VSS RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12
+ RWLB13 RWLB14 RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14
+ WBLB15 PREB T TB PREB_B T_B TB_B GBL0 GBL1 GBL2 GBL3 GBL4 GBL5 GBL6 GBL7 GBL8 GBL9 GBL10 GBL11
+ GBL12 GBL13 GBL14 GBL15 GBL_B0 GBL_B1 GBL_B2 GBL_B3 GBL_B4 GBL_B5 GBL_B6 GBL_B7 GBL_B8 GBL_B9
+ GBL_B10 GBL_B11 GBL_B12 GBL_B13 GBL_B14 GBL_B15

* columns 0 to 14 with word 0 only, column 15 whole
xcolumn0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL0 WBLB0
+ PREB T TB PREB_B T_B TB_B GBL0 GBL_B0 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL1 WBLB1
+ PREB T TB PREB_B T_B TB_B GBL1 GBL_B1 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL2 WBLB2
+ PREB T TB PREB_B T_B TB_B GBL2 GBL_B2 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL3 WBLB3
+ PREB T TB PREB_B T_B TB_B GBL3 GBL_B3 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL4 WBLB4
+ PREB T TB PREB_B T_B TB_B GBL4 GBL_B4 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL5 WBLB5
+ PREB T TB PREB_B T_B TB_B GBL5 GBL_B5 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL6 WBLB6
+ PREB T TB PREB_B T_B TB_B GBL6 GBL_B6 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL7 WBLB7
+ PREB T TB PREB_B T_B TB_B GBL7 GBL_B7 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL8 WBLB8
+ PREB T TB PREB_B T_B TB_B GBL8 GBL_B8 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL9 WBLB9
+ PREB T TB PREB_B T_B TB_B GBL9 GBL_B9 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL10
+ WBLB10 PREB T TB PREB_B T_B TB_B GBL10 GBL_B10 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL11
+ WBLB11 PREB T TB PREB_B T_B TB_B GBL11 GBL_B11 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL12
+ WBLB12 PREB T TB PREB_B T_B TB_B GBL12 GBL_B12 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL13
+ WBLB13 PREB T TB PREB_B T_B TB_B GBL13 GBL_B13 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL14
+ WBLB14 PREB T TB PREB_B T_B TB_B GBL14 GBL_B14 LBL1_STANDIN LBL_B1_STANDIN VDD VSS curkey_column_row0
xcolumn15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL15
+ WBLB15 PREB T TB PREB_B T_B TB_B GBL15 GBL_B15 VDD VSS curkey_column

* Segment-1 local bit lines of columns 0 to 14, merged: each device of curkey_lbl fifteen times
* (m=15 on a kit device equals fifteen copies), eight off read stacks and the extracted wire
* fifteen times over. Keep in step with curkey_lbl; tests/test_critical_view.py compares them.
xpre_standin LBL1_STANDIN PREB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xkeep_standin LBL1_STANDIN P_STANDIN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xinp_standin OUT_STANDIN LBL1_STANDIN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xinn_standin OUT_STANDIN LBL1_STANDIN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xm2_standin OUT_STANDIN T P_STANDIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xm3_standin OUT_STANDIN TB P_STANDIN VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xm1_standin P_STANDIN T VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xstack1_standin LBL1_STANDIN VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
clbl1_standin LBL1_STANDIN VSS 178.5f

xpre_b_standin LBL_B1_STANDIN PREB_B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xkeep_b_standin LBL_B1_STANDIN P_B_STANDIN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xinp_b_standin OUT_B_STANDIN LBL_B1_STANDIN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xinn_b_standin OUT_B_STANDIN LBL_B1_STANDIN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xm2_b_standin OUT_B_STANDIN T_B P_B_STANDIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xm3_b_standin OUT_B_STANDIN TB_B P_B_STANDIN VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xm1_b_standin P_B_STANDIN T_B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
xstack_b1_standin LBL_B1_STANDIN VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=15
clbl_b1_standin LBL_B1_STANDIN VSS 129.0f

* gates of the fifteen lumped cells on words 1 to 15, both read ports and the write port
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
xreadgate_b1 VSS RWLB1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b2 VSS RWLB2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b3 VSS RWLB3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b4 VSS RWLB4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b5 VSS RWLB5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b6 VSS RWLB6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b7 VSS RWLB7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b8 VSS RWLB8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b9 VSS RWLB9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b10 VSS RWLB10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b11 VSS RWLB11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b12 VSS RWLB12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b13 VSS RWLB13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b14 VSS RWLB14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xreadgate_b15 VSS RWLB15 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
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
* column: 2.64 fF a pitch on a read word line, 2.40 fF on port B's and 2.49 fF on a write word line
crwl0 RWL0 VSS 42.2f
crwl1 RWL1 VSS 42.2f
crwl2 RWL2 VSS 42.2f
crwl3 RWL3 VSS 42.2f
crwl4 RWL4 VSS 42.2f
crwl5 RWL5 VSS 42.2f
crwl6 RWL6 VSS 42.2f
crwl7 RWL7 VSS 42.2f
crwl8 RWL8 VSS 42.2f
crwl9 RWL9 VSS 42.2f
crwl10 RWL10 VSS 42.2f
crwl11 RWL11 VSS 42.2f
crwl12 RWL12 VSS 42.2f
crwl13 RWL13 VSS 42.2f
crwl14 RWL14 VSS 42.2f
crwl15 RWL15 VSS 42.2f
crwlb0 RWLB0 VSS 38.4f
crwlb1 RWLB1 VSS 38.4f
crwlb2 RWLB2 VSS 38.4f
crwlb3 RWLB3 VSS 38.4f
crwlb4 RWLB4 VSS 38.4f
crwlb5 RWLB5 VSS 38.4f
crwlb6 RWLB6 VSS 38.4f
crwlb7 RWLB7 VSS 38.4f
crwlb8 RWLB8 VSS 38.4f
crwlb9 RWLB9 VSS 38.4f
crwlb10 RWLB10 VSS 38.4f
crwlb11 RWLB11 VSS 38.4f
crwlb12 RWLB12 VSS 38.4f
crwlb13 RWLB13 VSS 38.4f
crwlb14 RWLB14 VSS 38.4f
crwlb15 RWLB15 VSS 38.4f
cwwl0 WWL0 VSS 39.8f
cwwl1 WWL1 VSS 39.8f
cwwl2 WWL2 VSS 39.8f
cwwl3 WWL3 VSS 39.8f
cwwl4 WWL4 VSS 39.8f
cwwl5 WWL5 VSS 39.8f
cwwl6 WWL6 VSS 39.8f
cwwl7 WWL7 VSS 39.8f
cwwl8 WWL8 VSS 39.8f
cwwl9 WWL9 VSS 39.8f
cwwl10 WWL10 VSS 39.8f
cwwl11 WWL11 VSS 39.8f
cwwl12 WWL12 VSS 39.8f
cwwl13 WWL13 VSS 39.8f
cwwl14 WWL14 VSS 39.8f
cwwl15 WWL15 VSS 39.8f

* precharge and keeper-enable wires, 16 pitches of 7.00, 6.14 and 7.50 fF for port A and 6.90, 6.17
* and 7.14 fF for port B
cpreb PREB VSS 112.0f
ct T VSS 98.2f
ctb TB VSS 120.0f
cpreb_b PREB_B VSS 110.4f
ct_b T_B VSS 98.7f
ctb_b TB_B VSS 114.2f
.ends curkey_array
