// Input latches of the register file.
// Address, data and both enables pass through transparent latches while OPEN is
// high and hold from the falling edge of OPEN, which follows CLK rising, until the
// precharge generator reopens them. RST_N clears the latched write and read enables
// at once, so no word line moves while reset is asserted.

module curkey_ctrl (
    input  logic        OPEN,
    input  logic        RST_N,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        WE,
    input  logic        RE,
    output logic [3:0]  AL,
    output logic [15:0] DL,
    output logic        WEL,
    output logic        REL
);

    logic [3:0]  address_delayed;
    logic [15:0] data_delayed;
    logic        write_delayed;
    logic        read_delayed;

    // Hold delay on every latch input
    // Pins may change 0.3 ns after CLK rises while OPEN, one gate after CLK, is
    // still closing the latches. A kit delay cell ahead of each latch keeps the
    // late change out, and keep stops synthesis from removing it. The sd2 cell is
    // used because sd3 settles too late for the setup time at sf and -40 C.
    for (genvar i = 0; i < 4; i++) begin : address_hold
        (* keep *) sky130_fd_sc_hd__dlygate4sd2_1 delay (.A(A[i]), .X(address_delayed[i]));
    end

    for (genvar i = 0; i < 16; i++) begin : data_hold
        (* keep *) sky130_fd_sc_hd__dlygate4sd2_1 delay (.A(D[i]), .X(data_delayed[i]));
    end

    (* keep *) sky130_fd_sc_hd__dlygate4sd2_1 write_hold (.A(WE), .X(write_delayed));
    (* keep *) sky130_fd_sc_hd__dlygate4sd2_1 read_hold (.A(RE), .X(read_delayed));

    // Address and data
    always_latch begin
        if (OPEN) begin
            AL = address_delayed;
            DL = data_delayed;
        end
    end

    // Enables with reset
    always_latch begin
        if (!RST_N) begin
            WEL = 1'b0;
            REL = 1'b0;
        end else if (OPEN) begin
            WEL = write_delayed;
            REL = read_delayed;
        end
    end

endmodule
