* curkey_macro: 16 x 16 register file, one write port and two read ports

.subckt curkey_macro CLK RST_N RE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 DLY0 DLY1 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 REB AB0 AB1 AB2 AB3 QB0 QB1
+ QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 VDD VSS

* input latches and reset
xctrl OPEN RST_N A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE RE AB0 AB1 AB2
+ AB3 REB AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 WEL
+ REL ABL0 ABL1 ABL2 ABL3 RELB VDD VSS curkey_ctrl

* clocking, decode and keeper timing, port A then port B
xprecharge CLK REL WEL RQ WQ RELB RQ_B PREB LE RCLK WCLK WDRV OPEN PREB_B LE_B RCLK_B VDD VSS
+ curkey_precharge_gen
xdecoder AL0 AL1 AL2 AL3 RCLK WCLK RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11
+ RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 RQ RQB WQ VDD VSS curkey_decoder
xbias RE REL WEL T VBN VBP VDD VSS curkey_delay_bias
xchain RQ RQB VBN VBP DLY0 DLY1 T TB VDD VSS curkey_delay_chain
xdecoder_b ABL0 ABL1 ABL2 ABL3 RCLK_B RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9
+ RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 RQ_B RQB_B VDD VSS curkey_read_decoder
xbias_b REB RELB WEL T_B VBN_B VBP_B VDD VSS curkey_delay_bias
xchain_b RQ_B RQB_B VBN_B VBP_B DLY0 DLY1 T_B TB_B VDD VSS curkey_delay_chain

* array
xarray VDD VSS RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL0
+ WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2
+ WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 PREB T TB
+ PREB_B T_B TB_B GBL0 GBL1 GBL2 GBL3 GBL4 GBL5 GBL6 GBL7 GBL8 GBL9 GBL10 GBL11 GBL12 GBL13 GBL14
+ GBL15 GBL_B0 GBL_B1 GBL_B2 GBL_B3 GBL_B4 GBL_B5 GBL_B6 GBL_B7 GBL_B8 GBL_B9 GBL_B10 GBL_B11
+ GBL_B12 GBL_B13 GBL_B14 GBL_B15 curkey_array

* write drivers and both rows of output latches, at the foot of each column
xwrite0 DL0 WDRV WBL0 WBLB0 VDD VSS curkey_write_driver
xwrite1 DL1 WDRV WBL1 WBLB1 VDD VSS curkey_write_driver
xwrite2 DL2 WDRV WBL2 WBLB2 VDD VSS curkey_write_driver
xwrite3 DL3 WDRV WBL3 WBLB3 VDD VSS curkey_write_driver
xwrite4 DL4 WDRV WBL4 WBLB4 VDD VSS curkey_write_driver
xwrite5 DL5 WDRV WBL5 WBLB5 VDD VSS curkey_write_driver
xwrite6 DL6 WDRV WBL6 WBLB6 VDD VSS curkey_write_driver
xwrite7 DL7 WDRV WBL7 WBLB7 VDD VSS curkey_write_driver
xwrite8 DL8 WDRV WBL8 WBLB8 VDD VSS curkey_write_driver
xwrite9 DL9 WDRV WBL9 WBLB9 VDD VSS curkey_write_driver
xwrite10 DL10 WDRV WBL10 WBLB10 VDD VSS curkey_write_driver
xwrite11 DL11 WDRV WBL11 WBLB11 VDD VSS curkey_write_driver
xwrite12 DL12 WDRV WBL12 WBLB12 VDD VSS curkey_write_driver
xwrite13 DL13 WDRV WBL13 WBLB13 VDD VSS curkey_write_driver
xwrite14 DL14 WDRV WBL14 WBLB14 VDD VSS curkey_write_driver
xwrite15 DL15 WDRV WBL15 WBLB15 VDD VSS curkey_write_driver
xlatch0 GBL0 LE Q0 VDD VSS curkey_out_latch
xlatch1 GBL1 LE Q1 VDD VSS curkey_out_latch
xlatch2 GBL2 LE Q2 VDD VSS curkey_out_latch
xlatch3 GBL3 LE Q3 VDD VSS curkey_out_latch
xlatch4 GBL4 LE Q4 VDD VSS curkey_out_latch
xlatch5 GBL5 LE Q5 VDD VSS curkey_out_latch
xlatch6 GBL6 LE Q6 VDD VSS curkey_out_latch
xlatch7 GBL7 LE Q7 VDD VSS curkey_out_latch
xlatch8 GBL8 LE Q8 VDD VSS curkey_out_latch
xlatch9 GBL9 LE Q9 VDD VSS curkey_out_latch
xlatch10 GBL10 LE Q10 VDD VSS curkey_out_latch
xlatch11 GBL11 LE Q11 VDD VSS curkey_out_latch
xlatch12 GBL12 LE Q12 VDD VSS curkey_out_latch
xlatch13 GBL13 LE Q13 VDD VSS curkey_out_latch
xlatch14 GBL14 LE Q14 VDD VSS curkey_out_latch
xlatch15 GBL15 LE Q15 VDD VSS curkey_out_latch
xlatch_b0 GBL_B0 LE_B QB0 VDD VSS curkey_out_latch
xlatch_b1 GBL_B1 LE_B QB1 VDD VSS curkey_out_latch
xlatch_b2 GBL_B2 LE_B QB2 VDD VSS curkey_out_latch
xlatch_b3 GBL_B3 LE_B QB3 VDD VSS curkey_out_latch
xlatch_b4 GBL_B4 LE_B QB4 VDD VSS curkey_out_latch
xlatch_b5 GBL_B5 LE_B QB5 VDD VSS curkey_out_latch
xlatch_b6 GBL_B6 LE_B QB6 VDD VSS curkey_out_latch
xlatch_b7 GBL_B7 LE_B QB7 VDD VSS curkey_out_latch
xlatch_b8 GBL_B8 LE_B QB8 VDD VSS curkey_out_latch
xlatch_b9 GBL_B9 LE_B QB9 VDD VSS curkey_out_latch
xlatch_b10 GBL_B10 LE_B QB10 VDD VSS curkey_out_latch
xlatch_b11 GBL_B11 LE_B QB11 VDD VSS curkey_out_latch
xlatch_b12 GBL_B12 LE_B QB12 VDD VSS curkey_out_latch
xlatch_b13 GBL_B13 LE_B QB13 VDD VSS curkey_out_latch
xlatch_b14 GBL_B14 LE_B QB14 VDD VSS curkey_out_latch
xlatch_b15 GBL_B15 LE_B QB15 VDD VSS curkey_out_latch

* wires from the left-hand periphery along the foot of the columns, about 70 um
cle LE VSS 15f
cle_b LE_B VSS 15f
cwdrv WDRV VSS 15f
copen OPEN VSS 10f
.ends curkey_macro
