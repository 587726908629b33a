`timescale 1ns/1ps

// Self-checking bench of the model and its input latches, driven through the pins
module curkey_tb;

    localparam real PERIOD = 10.0;
    localparam real SETUP = 1.5;
    localparam real HOLD = 0.3;
    localparam real SAMPLE_LEAD = 0.2;
    localparam real RESET_RELEASE = 3.0;
    localparam int WORDS = 16;
    localparam int RESET_CYCLES = 8;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        RE = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    logic [15:0] Q;

    logic [15:0] QB;

    curkey_model dut (.CLK, .RST_N, .RE, .WE, .A, .D, .DLY(2'b01), .REB(1'b0), .AB(4'b0000), .Q, .QB);

    typedef struct packed {
        logic [3:0]  address;
        logic [15:0] data;
        logic        read;
        logic        write;
        logic        reset;
        logic        disturb;
    } cycle_t;

    localparam int MAX_CYCLES = 128;
    cycle_t cycles [MAX_CYCLES];
    int cycle_count = 0;
    logic [15:0] memory [WORDS];
    int failures = 0;
    int reads_checked = 0;
    int reset_samples = 0;
    int reset_moves = 0;

    // Patterns as the transistor benches write them
    function automatic logic [15:0] pattern_word(input int pattern, input int word);
        logic [15:0] checkerboard;
        checkerboard = word % 2 == 0 ? 16'haaaa : 16'h5555;
        case (pattern)
            0: return checkerboard;
            1: return ~checkerboard;
            default: return {word[3:0], word[3:0], word[3:0], word[3:0]};
        endcase
    endfunction

    function automatic cycle_t make_cycle(input int address, input logic [15:0] data,
                                          input logic read, input logic write, input logic reset);
        cycle_t cycle;
        cycle.address = address[3:0];
        cycle.data = data;
        cycle.read = read;
        cycle.write = write;
        cycle.reset = reset;
        cycle.disturb = cycle_count % 2 == 1;
        return cycle;
    endfunction

    task automatic add_cycle(input cycle_t cycle);
        if (cycle_count == MAX_CYCLES)
            $fatal(1, "curkey_tb: more than %0d cycles", MAX_CYCLES);
        cycles[cycle_count] = cycle;
        cycle_count++;
    endtask

    // Q against the expected word bit by bit, where an unknown bit fails too
    task automatic compare(input logic [15:0] expected, input logic in_reset);
        for (int index = 0; index < 16; index++)
            if (Q[index] !== expected[index])
                failures++;
        if (in_reset)
            reset_samples++;
        else
            reads_checked++;
    endtask

    // Q must not move from RST_N falling until it rises again
    always @(Q)
        if (RST_N === 1'b0 && $time > 0)
            reset_moves++;

    // One cycle from the pin change 1.5 ns before its edge. A read, and every
    // cycle in reset, is compared just before the following edge.
    logic        check_pending = 1'b0;
    logic        check_in_reset = 1'b0;
    logic [15:0] check_word;
    logic [15:0] held_word;

    task automatic run_cycle(input cycle_t cycle, input logic next_read);
        A = cycle.address;
        D = cycle.data;
        RE = cycle.read;
        WE = cycle.write;
        RST_N = ~cycle.reset;
        #(SETUP - SAMPLE_LEAD);
        if (check_pending)
            compare(check_word, check_in_reset);
        check_pending = 1'b0;
        #(SAMPLE_LEAD);
        CLK = 1'b1;

        if (cycle.reset) begin
            check_pending = 1'b1;
            check_in_reset = 1'b1;
            check_word = held_word;
        end else if (cycle.write) begin
            memory[cycle.address] = cycle.data;
        end else if (cycle.read) begin
            check_pending = 1'b1;
            check_in_reset = 1'b0;
            check_word = memory[cycle.address];
            held_word = check_word;
        end

        // Address, data and WE inverted after the edge, RE already at its next level
        if (cycle.disturb) begin
            #(HOLD);
            A = ~cycle.address;
            D = ~cycle.data;
            WE = ~cycle.write;
            RE = next_read;
            #(PERIOD / 2 - HOLD);
        end else begin
            #(PERIOD / 2);
        end
        CLK = 1'b0;
        #(PERIOD / 2 - SETUP);
    endtask

    initial begin
        // Each pattern written to every word and read back. RE rises with the last
        // write, a cycle ahead of the reads, and stays high through the writes of
        // the last pattern.
        for (int pattern = 0; pattern < 3; pattern++) begin
            for (int word = 0; word < WORDS; word++)
                add_cycle(make_cycle(word, pattern_word(pattern, word),
                                     pattern == 2 || word == WORDS - 1, 1'b1, 1'b0));
            for (int word = 0; word < WORDS; word++)
                add_cycle(make_cycle(word, 16'h0000, 1'b1, 1'b0, 1'b0));
        end

        // Reset in the middle of a read burst, with the pins busy: reads of other
        // words, writes of other data and both at once, RE high at the end for the
        // reads that follow. The last read's late change puts WE high just before.
        for (int number = 0; number < RESET_CYCLES; number++)
            add_cycle(make_cycle(number, ~pattern_word(2, number),
                                 number % 3 != 1 || number == RESET_CYCLES - 1, number % 3 != 0, 1'b1));

        // Every word read back after the reset, then one idle cycle for the last sample
        for (int word = 0; word < WORDS; word++)
            add_cycle(make_cycle(word, 16'h0000, 1'b1, 1'b0, 1'b0));
        add_cycle(make_cycle(0, 16'h0000, 1'b0, 1'b0, 1'b0));

        #(RESET_RELEASE);
        RST_N = 1'b1;
        #(PERIOD - SETUP - RESET_RELEASE);
        for (int index = 0; index < cycle_count; index++) begin
            cycle_t following;
            following = index + 1 < cycle_count ? cycles[index + 1] : '0;
            run_cycle(cycles[index], following.read);
        end

        failures += reset_moves;
        $display("RESULT curkey_tb failures %0d", failures);
        $display("RESULT curkey_tb reads_checked %0d", reads_checked);
        $display("RESULT curkey_tb reset_samples %0d", reset_samples);
        $display("RESULT curkey_tb reset_moves %0d", reset_moves);
        $display("END curkey_tb");
        $finish;
    end

endmodule
