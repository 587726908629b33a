* curkey_array: sixteen columns, word-line, precharge and T/TB wires

.subckt curkey_array RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL0
+ WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2
+ WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 PREB T TB GBL0
+ GBL1 GBL2 GBL3 GBL4 GBL5 GBL6 GBL7 GBL8 GBL9 GBL10 GBL11 GBL12 GBL13 GBL14 GBL15 VDD VSS

* columns, column 15 at the far end of the word lines
xcolumn0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL0 WBLB0 PREB T
+ TB GBL0 VDD VSS curkey_column
xcolumn1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL1 WBLB1 PREB T
+ TB GBL1 VDD VSS curkey_column
xcolumn2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL2 WBLB2 PREB T
+ TB GBL2 VDD VSS curkey_column
xcolumn3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL3 WBLB3 PREB T
+ TB GBL3 VDD VSS curkey_column
xcolumn4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL4 WBLB4 PREB T
+ TB GBL4 VDD VSS curkey_column
xcolumn5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL5 WBLB5 PREB T
+ TB GBL5 VDD VSS curkey_column
xcolumn6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL6 WBLB6 PREB T
+ TB GBL6 VDD VSS curkey_column
xcolumn7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL7 WBLB7 PREB T
+ TB GBL7 VDD VSS curkey_column
xcolumn8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL8 WBLB8 PREB T
+ TB GBL8 VDD VSS curkey_column
xcolumn9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL9 WBLB9 PREB T
+ TB GBL9 VDD VSS curkey_column
xcolumn10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL10 WBLB10 PREB
+ T TB GBL10 VDD VSS curkey_column
xcolumn11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL11 WBLB11 PREB
+ T TB GBL11 VDD VSS curkey_column
xcolumn12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL12 WBLB12 PREB
+ T TB GBL12 VDD VSS curkey_column
xcolumn13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL13 WBLB13 PREB
+ T TB GBL13 VDD VSS curkey_column
xcolumn14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL14 WBLB14 PREB
+ T TB GBL14 VDD VSS curkey_column
xcolumn15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL15 WBLB15 PREB
+ T TB GBL15 VDD VSS curkey_column

* Each drawn column carries its own stretch of every word line, PREB, T and TB in its
* extraction, so only the lead-in from the periphery is added, one 6.9 um column pitch
crwl0 RWL0 VSS 2f
crwl1 RWL1 VSS 2f
crwl2 RWL2 VSS 2f
crwl3 RWL3 VSS 2f
crwl4 RWL4 VSS 2f
crwl5 RWL5 VSS 2f
crwl6 RWL6 VSS 2f
crwl7 RWL7 VSS 2f
crwl8 RWL8 VSS 2f
crwl9 RWL9 VSS 2f
crwl10 RWL10 VSS 2f
crwl11 RWL11 VSS 2f
crwl12 RWL12 VSS 2f
crwl13 RWL13 VSS 2f
crwl14 RWL14 VSS 2f
crwl15 RWL15 VSS 2f
cwwl0 WWL0 VSS 2f
cwwl1 WWL1 VSS 2f
cwwl2 WWL2 VSS 2f
cwwl3 WWL3 VSS 2f
cwwl4 WWL4 VSS 2f
cwwl5 WWL5 VSS 2f
cwwl6 WWL6 VSS 2f
cwwl7 WWL7 VSS 2f
cwwl8 WWL8 VSS 2f
cwwl9 WWL9 VSS 2f
cwwl10 WWL10 VSS 2f
cwwl11 WWL11 VSS 2f
cwwl12 WWL12 VSS 2f
cwwl13 WWL13 VSS 2f
cwwl14 WWL14 VSS 2f
cwwl15 WWL15 VSS 2f

* precharge and keeper-enable lead-in, one column pitch
cpreb PREB VSS 6f
ct T VSS 5f
ctb TB VSS 7f
.ends curkey_array
