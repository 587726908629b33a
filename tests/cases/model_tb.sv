`timescale 1ps/1fs

// Short run of the model for tests/test_model.py: Q and QB are printed 2 ns after each read edge.
module model_tb;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        RE = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    logic [1:0]  DLY = 2'b01;
    logic [15:0] Q;
    logic        REB = 1'b0;
    logic [3:0]  AB = '0;
    logic [15:0] QB;

    curkey_model model (.*);

    always #5000 CLK = ~CLK;

    // Inputs change 1.5 ns before each rising edge
    task automatic cycle(input logic write, read, input logic [3:0] address, input logic [15:0] data,
                         input logic [3:0] address_b = 4'd0);
        @(posedge CLK);
        #3500;
        WE = write;
        RE = read;
        REB = read;
        A = address;
        AB = address_b;
        D = data;
    endtask

    always @(posedge CLK) begin
        if (model.read_enable === 1'b1 && model.write_enable === 1'b0) begin
            #2000;
            $display("read %0d Q=%h %0d QB=%h", model.address, Q, model.address_b, QB);
        end
    end

    initial begin
        #3000 RST_N = 1'b1;
        cycle(1, 0, 3, 16'hffff);
        cycle(1, 1, 4, 16'h0f0f);
        cycle(0, 1, 3, 16'h0000, 4);
        cycle(0, 1, 4, 16'h0000, 3);
        cycle(1, 1, 3, 16'h1234, 4);
        cycle(0, 1, 3, 16'h0000, 4);
        cycle(0, 0, 0, 16'h0000);
        @(posedge CLK);
        #3500 RST_N = 1'b0;
        RE = 1'b1;
        A = 4'd4;
        @(posedge CLK);
        @(posedge CLK);
        #3000 $display("reset Q=%h", Q);
        $finish;
    end

endmodule
