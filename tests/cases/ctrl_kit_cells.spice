* Two kit cell headers with the kit's port order, for the netlist generator tests

.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
.ends

.subckt sky130_fd_sc_hd__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q
.ends

.subckt sky130_fd_sc_hd__dlygate4sd3_1 A
+ VGND VNB VPB VPWR X
.ends
