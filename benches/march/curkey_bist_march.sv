`timescale 1ps/1fs

// curkey_bist as d_cosim carries it around the transistor macro: the system's pins are held low, so the
// collar drives the macro only through its march
module curkey_bist_march (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        BIST_START,
    input  logic [15:0] Q,
    input  logic [15:0] QB,
    output logic        BIST_DONE,
    output logic        BIST_FAIL,
    output logic [3:0]  MACRO_A,
    output logic [15:0] MACRO_D,
    output logic        MACRO_WE,
    output logic        MACRO_RE,
    output logic [3:0]  MACRO_AB,
    output logic        MACRO_REB
);

    curkey_bist collar (
        .CLK, .RST_N, .BIST_START, .BIST_DONE, .BIST_FAIL,
        .A(4'd0), .D(16'd0), .WE(1'b0), .RE(1'b0), .AB(4'd0), .REB(1'b0),
        .MACRO_A, .MACRO_D, .MACRO_WE, .MACRO_RE, .MACRO_AB, .MACRO_REB, .Q, .QB
    );

endmodule
