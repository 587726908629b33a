* curkey_array: sixteen columns, word-line, precharge and keeper-enable wires
* The supplies come first: ngspice replaces a port named like a parameter (vdd) by its value when the
* port stands past about 700 characters of its .subckt line, and this line is longer.

.subckt curkey_array VDD VSS RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12
+ RWLB13 RWLB14 RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14
+ WBLB15 PREB T TB PREB_B T_B TB_B GBL0 GBL1 GBL2 GBL3 GBL4 GBL5 GBL6 GBL7 GBL8 GBL9 GBL10 GBL11
+ GBL12 GBL13 GBL14 GBL15 GBL_B0 GBL_B1 GBL_B2 GBL_B3 GBL_B4 GBL_B5 GBL_B6 GBL_B7 GBL_B8 GBL_B9
+ GBL_B10 GBL_B11 GBL_B12 GBL_B13 GBL_B14 GBL_B15

* columns, column 15 at the far end of the word lines
xcolumn0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL0 WBLB0
+ PREB T TB PREB_B T_B TB_B GBL0 GBL_B0 VDD VSS curkey_column
xcolumn1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL1 WBLB1
+ PREB T TB PREB_B T_B TB_B GBL1 GBL_B1 VDD VSS curkey_column
xcolumn2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL2 WBLB2
+ PREB T TB PREB_B T_B TB_B GBL2 GBL_B2 VDD VSS curkey_column
xcolumn3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL3 WBLB3
+ PREB T TB PREB_B T_B TB_B GBL3 GBL_B3 VDD VSS curkey_column
xcolumn4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL4 WBLB4
+ PREB T TB PREB_B T_B TB_B GBL4 GBL_B4 VDD VSS curkey_column
xcolumn5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL5 WBLB5
+ PREB T TB PREB_B T_B TB_B GBL5 GBL_B5 VDD VSS curkey_column
xcolumn6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL6 WBLB6
+ PREB T TB PREB_B T_B TB_B GBL6 GBL_B6 VDD VSS curkey_column
xcolumn7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL7 WBLB7
+ PREB T TB PREB_B T_B TB_B GBL7 GBL_B7 VDD VSS curkey_column
xcolumn8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL8 WBLB8
+ PREB T TB PREB_B T_B TB_B GBL8 GBL_B8 VDD VSS curkey_column
xcolumn9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0
+ RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL9 WBLB9
+ PREB T TB PREB_B T_B TB_B GBL9 GBL_B9 VDD VSS curkey_column
xcolumn10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL10
+ WBLB10 PREB T TB PREB_B T_B TB_B GBL10 GBL_B10 VDD VSS curkey_column
xcolumn11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL11
+ WBLB11 PREB T TB PREB_B T_B TB_B GBL11 GBL_B11 VDD VSS curkey_column
xcolumn12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL12
+ WBLB12 PREB T TB PREB_B T_B TB_B GBL12 GBL_B12 VDD VSS curkey_column
xcolumn13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL13
+ WBLB13 PREB T TB PREB_B T_B TB_B GBL13 GBL_B13 VDD VSS curkey_column
xcolumn14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL14
+ WBLB14 PREB T TB PREB_B T_B TB_B GBL14 GBL_B14 VDD VSS curkey_column
xcolumn15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14
+ RWLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL15
+ WBLB15 PREB T TB PREB_B T_B TB_B GBL15 GBL_B15 VDD VSS curkey_column

* Each drawn column carries its own stretch of every word line, PREB, T and TB in its
* extraction, so only the lead-in from the periphery is added, one 9.1 um column pitch
crwl0 RWL0 VSS 2.6f
crwl1 RWL1 VSS 2.6f
crwl2 RWL2 VSS 2.6f
crwl3 RWL3 VSS 2.6f
crwl4 RWL4 VSS 2.6f
crwl5 RWL5 VSS 2.6f
crwl6 RWL6 VSS 2.6f
crwl7 RWL7 VSS 2.6f
crwl8 RWL8 VSS 2.6f
crwl9 RWL9 VSS 2.6f
crwl10 RWL10 VSS 2.6f
crwl11 RWL11 VSS 2.6f
crwl12 RWL12 VSS 2.6f
crwl13 RWL13 VSS 2.6f
crwl14 RWL14 VSS 2.6f
crwl15 RWL15 VSS 2.6f
crwlb0 RWLB0 VSS 2.4f
crwlb1 RWLB1 VSS 2.4f
crwlb2 RWLB2 VSS 2.4f
crwlb3 RWLB3 VSS 2.4f
crwlb4 RWLB4 VSS 2.4f
crwlb5 RWLB5 VSS 2.4f
crwlb6 RWLB6 VSS 2.4f
crwlb7 RWLB7 VSS 2.4f
crwlb8 RWLB8 VSS 2.4f
crwlb9 RWLB9 VSS 2.4f
crwlb10 RWLB10 VSS 2.4f
crwlb11 RWLB11 VSS 2.4f
crwlb12 RWLB12 VSS 2.4f
crwlb13 RWLB13 VSS 2.4f
crwlb14 RWLB14 VSS 2.4f
crwlb15 RWLB15 VSS 2.4f
cwwl0 WWL0 VSS 2.5f
cwwl1 WWL1 VSS 2.5f
cwwl2 WWL2 VSS 2.5f
cwwl3 WWL3 VSS 2.5f
cwwl4 WWL4 VSS 2.5f
cwwl5 WWL5 VSS 2.5f
cwwl6 WWL6 VSS 2.5f
cwwl7 WWL7 VSS 2.5f
cwwl8 WWL8 VSS 2.5f
cwwl9 WWL9 VSS 2.5f
cwwl10 WWL10 VSS 2.5f
cwwl11 WWL11 VSS 2.5f
cwwl12 WWL12 VSS 2.5f
cwwl13 WWL13 VSS 2.5f
cwwl14 WWL14 VSS 2.5f
cwwl15 WWL15 VSS 2.5f

* precharge and keeper-enable lead-in, one column pitch
cpreb PREB VSS 7.0f
ct T VSS 6.1f
ctb TB VSS 7.5f
cpreb_b PREB_B VSS 6.9f
ct_b T_B VSS 6.2f
ctb_b TB_B VSS 7.1f
.ends curkey_array
