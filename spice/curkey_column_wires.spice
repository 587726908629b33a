* Estimated wire loads of curkey_column, placed inside the schematic reference column by make
cwire_lbl0 LBL0 VSS 4f
cwire_lbl1 LBL1 VSS 4f
cwire_lbl_b0 LBL_B0 VSS 4f
cwire_lbl_b1 LBL_B1 VSS 4f
cwire_gbl GBL VSS 6f
cwire_gbl_b GBL_B VSS 6f
cwire_wbl WBL VSS 10f
cwire_wblb WBLB VSS 10f
