`timescale 1ps/1fs

// Stub for the d_cosim interface test: OUT toggles and ECHO copies SEL 500 ps after each rising CLK.
module cosim_stub (
    input  logic       CLK,
    input  logic [1:0] SEL,
    output logic       OUT,
    output logic [1:0] ECHO
);

    initial begin
        OUT = 1'b0;
        ECHO = 2'b00;
    end

    always @(posedge CLK) begin
        OUT <= #500 ~OUT;
        ECHO <= #500 SEL;
    end

endmodule
