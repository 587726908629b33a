* curkey_column: one bit column, sixteen 10T cells on two local bit lines a port

.subckt curkey_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB PREB T TB PREB_B T_B TB_B GBL GBL_B VDD VSS

* segment 0, words 0 to 7
xcell0 RWL0 RWLB0 WWL0 WBL WBLB LBL0 LBL_B0 VDD VSS curkey_bitcell
xcell1 RWL1 RWLB1 WWL1 WBL WBLB LBL0 LBL_B0 VDD VSS curkey_bitcell
xcell2 RWL2 RWLB2 WWL2 WBL WBLB LBL0 LBL_B0 VDD VSS curkey_bitcell
xcell3 RWL3 RWLB3 WWL3 WBL WBLB LBL0 LBL_B0 VDD VSS curkey_bitcell
xcell4 RWL4 RWLB4 WWL4 WBL WBLB LBL0 LBL_B0 VDD VSS curkey_bitcell
xcell5 RWL5 RWLB5 WWL5 WBL WBLB LBL0 LBL_B0 VDD VSS curkey_bitcell
xcell6 RWL6 RWLB6 WWL6 WBL WBLB LBL0 LBL_B0 VDD VSS curkey_bitcell
xcell7 RWL7 RWLB7 WWL7 WBL WBLB LBL0 LBL_B0 VDD VSS curkey_bitcell

* segment 1, words 8 to 15
xcell8 RWL8 RWLB8 WWL8 WBL WBLB LBL1 LBL_B1 VDD VSS curkey_bitcell
xcell9 RWL9 RWLB9 WWL9 WBL WBLB LBL1 LBL_B1 VDD VSS curkey_bitcell
xcell10 RWL10 RWLB10 WWL10 WBL WBLB LBL1 LBL_B1 VDD VSS curkey_bitcell
xcell11 RWL11 RWLB11 WWL11 WBL WBLB LBL1 LBL_B1 VDD VSS curkey_bitcell
xcell12 RWL12 RWLB12 WWL12 WBL WBLB LBL1 LBL_B1 VDD VSS curkey_bitcell
xcell13 RWL13 RWLB13 WWL13 WBL WBLB LBL1 LBL_B1 VDD VSS curkey_bitcell
xcell14 RWL14 RWLB14 WWL14 WBL WBLB LBL1 LBL_B1 VDD VSS curkey_bitcell
xcell15 RWL15 RWLB15 WWL15 WBL WBLB LBL1 LBL_B1 VDD VSS curkey_bitcell

* local bit lines and global drivers, port A then port B
xlbl0 PREB T TB LBL0 VDD VSS curkey_lbl
xlbl1 PREB T TB LBL1 VDD VSS curkey_lbl
xgbl LBL0 LBL1 GBL VDD VSS curkey_gbl_driver
xlbl_b0 PREB_B T_B TB_B LBL_B0 VDD VSS curkey_lbl
xlbl_b1 PREB_B T_B TB_B LBL_B1 VDD VSS curkey_lbl
xgbl_b LBL_B0 LBL_B1 GBL_B VDD VSS curkey_gbl_driver
.ends curkey_column
