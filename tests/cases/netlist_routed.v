module curkey_ctrl (A, X);
 input A;
 output X;

 sky130_fd_sc_hd__dlygate4sd2_1 \address_hold[0].delay  (.A(A),
    .X(net1));
 sky130_fd_sc_hd__dlygate4sd3_1 hold24 (.A(net1),
    .X(net2));
 sky130_fd_sc_hd__dlxtp_1 \AL[0]$_DLATCH_P_  (.D(net2),
    .GATE(OPEN),
    .Q(X));
endmodule
