`timescale 1ns/1ps

// Reset test of curkey_ctrl alone, RST_N low while OPEN and every pin toggle
module curkey_ctrl_reset_tb;

    localparam real PERIOD = 10.0;
    localparam real SETUP = 1.5;
    localparam real HOLD = 0.3;
    localparam real OPEN_CLOSE = 0.2;
    localparam real OPEN_REOPEN = 0.3;
    localparam real SAMPLE_STEP = 0.25;
    localparam real SAMPLE_OFFSET = 0.1;
    localparam int RESET_CYCLES = 8;
    localparam int RUN_CYCLES = 4;

    logic        OPEN = 1'b1;
    logic        RST_N = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    logic        WE = 1'b1;
    logic        RE = 1'b1;
    logic [3:0]  AB = '0;
    logic        REB = 1'b1;
    logic [3:0]  AL;
    logic [15:0] DL;
    logic        WEL;
    logic        REL;
    logic [3:0]  ABL;
    logic        RELB;

    localparam int OUTPUTS = 27;

    curkey_ctrl dut (.OPEN, .RST_N, .A, .D, .WE, .RE, .AB, .REB, .AL, .DL, .WEL, .REL, .ABL, .RELB);

    int unknown_outputs = 0;
    int failures = 0;
    int samples = 0;
    int reset_samples = 0;
    logic running = 1'b1;

    // Levels seen after the reset, to show that the outputs are not stuck
    logic [OUTPUTS-1:0] seen_low = '0;
    logic [OUTPUTS-1:0] seen_high = '0;

    // Every output bit at every sample, with WEL, REL and RELB held to 0 while RST_N is low
    initial begin
        logic [OUTPUTS-1:0] outputs;
        #(SAMPLE_OFFSET);
        while (running) begin
            outputs = {WEL, REL, RELB, ABL, AL, DL};
            samples++;
            for (int index = 0; index < OUTPUTS; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    unknown_outputs++;
            if (RST_N === 1'b0) begin
                reset_samples++;
                if (WEL !== 1'b0) failures++;
                if (REL !== 1'b0) failures++;
                if (RELB !== 1'b0) failures++;
            end else begin
                for (int index = 0; index < OUTPUTS; index++) begin
                    if (outputs[index] === 1'b0) seen_low[index] = 1'b1;
                    if (outputs[index] === 1'b1) seen_high[index] = 1'b1;
                end
            end
            #(SAMPLE_STEP);
        end
    end

    // OPEN closes just after the edge and reopens after the clock has fallen
    task automatic run_cycle(input int number, input logic reset);
        integer seed;
        seed = number + 17;

        // Pins set up before the edge in alternating levels, WE against both read enables
        A = number[0] ? 4'b1010 : 4'b0101;
        AB = number[0] ? 4'b0101 : 4'b1010;
        D = number[0] ? 16'haaaa : 16'h5555;
        WE = number[0];
        RE = ~number[0];
        REB = ~number[0];
        RST_N = ~reset;
        #(SETUP + OPEN_CLOSE);
        OPEN = 1'b0;

        // Pins change again after the edge, then the latches reopen on them
        #(HOLD - OPEN_CLOSE);
        A = $random(seed);
        AB = $random(seed);
        D = $random(seed);
        WE = 1'b1;
        RE = 1'b1;
        REB = 1'b1;
        #(PERIOD / 2 + OPEN_REOPEN - HOLD);
        OPEN = 1'b1;
        #(PERIOD / 2 - OPEN_REOPEN - SETUP);
    endtask

    initial begin
        #(PERIOD - SETUP);
        for (int number = 0; number < RESET_CYCLES; number++)
            run_cycle(number, 1'b1);
        for (int number = RESET_CYCLES; number < RESET_CYCLES + RUN_CYCLES; number++)
            run_cycle(number, 1'b0);
        running = 1'b0;
        #(SAMPLE_STEP);

        for (int index = 0; index < OUTPUTS; index++)
            if (!(seen_low[index] && seen_high[index]))
                failures++;
        $display("RESULT curkey_ctrl_reset_tb unknown_outputs %0d", unknown_outputs);
        $display("RESULT curkey_ctrl_reset_tb failures %0d", failures);
        $display("RESULT curkey_ctrl_reset_tb samples %0d", samples);
        $display("RESULT curkey_ctrl_reset_tb reset_samples %0d", reset_samples);
        $display("END curkey_ctrl_reset_tb");
        $finish;
    end

endmodule
