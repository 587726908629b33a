// Input latches of the register file.
// Both ports' addresses, the data and the enables pass through transparent latches
// while OPEN is high and hold from the falling edge of OPEN, which follows CLK
// rising, until the precharge generator reopens them. RST_N clears the latched
// write and read enables of both ports at once, so no word line moves while reset
// is asserted.

module curkey_ctrl (
    input  logic        OPEN,
    input  logic        RST_N,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        WE,
    input  logic        RE,
    input  logic [3:0]  AB,
    input  logic        REB,
    output logic [3:0]  AL,
    output logic [15:0] DL,
    output logic        WEL,
    output logic        REL,
    output logic [3:0]  ABL,
    output logic        RELB
);

    logic [3:0]  address_delayed;
    logic [3:0]  address_b_delayed;
    logic [15:0] data_delayed;
    logic        write_delayed;
    logic        read_delayed;
    logic        read_b_delayed;
    logic        open_n;

    // Hold delay on every latch input
    // Pins may change 0.3 ns after CLK rises while OPEN, one gate after CLK, is
    // still closing the latches. A kit delay cell ahead of each latch keeps the
    // late change out, and keep stops synthesis from removing it. dlymetal6s2s is
    // the shortest delay cell in the library. The dlygate4 cells hold longer but
    // leave no room for the pin setup time in the slow Liberty view.
    for (genvar i = 0; i < 4; i++) begin : address_hold
        (* keep *) sky130_fd_sc_hd__dlymetal6s2s_1 delay (.A(A[i]), .X(address_delayed[i]));
    end

    for (genvar i = 0; i < 16; i++) begin : data_hold
        (* keep *) sky130_fd_sc_hd__dlymetal6s2s_1 delay (.A(D[i]), .X(data_delayed[i]));
    end

    (* keep *) sky130_fd_sc_hd__dlymetal6s2s_1 write_hold (.A(WE), .X(write_delayed));
    (* keep *) sky130_fd_sc_hd__dlymetal6s2s_1 read_hold (.A(RE), .X(read_delayed));

    for (genvar i = 0; i < 4; i++) begin : address_b_hold
        (* keep *) sky130_fd_sc_hd__dlymetal6s2s_1 delay (.A(AB[i]), .X(address_b_delayed[i]));
    end

    (* keep *) sky130_fd_sc_hd__dlymetal6s2s_1 read_b_hold (.A(REB), .X(read_b_delayed));

    // Address and data
    // The only positive latch without reset in the library is dlxtp_1, too weak for
    // the 25 fF of decoder gates on each address bit. These bits use the strong
    // negative latch on an inverted OPEN instead, and one inverter drives all
    // twenty-four gates so that they close together.
    sky130_fd_sc_hd__clkinv_4 open_invert (.A(OPEN), .Y(open_n));

    for (genvar i = 0; i < 4; i++) begin : address_latch
        sky130_fd_sc_hd__dlxtn_4 latch (.D(address_delayed[i]), .GATE_N(open_n), .Q(AL[i]));
    end

    for (genvar i = 0; i < 16; i++) begin : data_latch
        sky130_fd_sc_hd__dlxtn_4 latch (.D(data_delayed[i]), .GATE_N(open_n), .Q(DL[i]));
    end

    for (genvar i = 0; i < 4; i++) begin : address_b_latch
        sky130_fd_sc_hd__dlxtn_4 latch (.D(address_b_delayed[i]), .GATE_N(open_n), .Q(ABL[i]));
    end

    // Enables with reset
    always_latch begin
        if (!RST_N) begin
            WEL  = 1'b0;
            REL  = 1'b0;
            RELB = 1'b0;
        end else if (OPEN) begin
            WEL  = write_delayed;
            REL  = read_delayed;
            RELB = read_b_delayed;
        end
    end

endmodule
