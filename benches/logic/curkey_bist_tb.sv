`timescale 1ns/1ps

// Storage faults between the model's outputs and the collar's Q and QB
// A faulty shadow of the array follows the writes at the macro's pins, and the chosen port's output is the
// model's word with the difference between the faulty shadow and a clean one flipped in, so the model's
// timing and unknown bits pass through unchanged.
module curkey_fault_injector (
    input  logic        CLK,
    input  logic [3:0]  MACRO_A,
    input  logic [15:0] MACRO_D,
    input  logic        MACRO_WE,
    input  logic        MACRO_RE,
    input  logic [3:0]  MACRO_AB,
    input  logic        MACRO_REB,
    input  logic [15:0] MODEL_Q,
    input  logic [15:0] MODEL_QB,
    output logic [15:0] Q,
    output logic [15:0] QB
);

    localparam int NONE = 0;
    localparam int STUCK_AT_0 = 1;
    localparam int STUCK_AT_1 = 2;
    localparam int TRANSITION_RISING = 3;
    localparam int TRANSITION_FALLING = 4;
    localparam int ADDRESS = 5;
    localparam int INVERSION_WORDS = 6;
    localparam int IDEMPOTENT_WORDS = 7;
    localparam int INVERSION_BITS = 8;
    localparam int IDEMPOTENT_BITS = 9;

    // Fault under test. An address fault sends word aggressor_word to victim_word; a coupling fault acts on
    // the victim when a write moves the aggressor's bit in the direction of rising.
    int   fault_class = NONE;
    int   port = 0;
    int   victim_word = 0;
    int   victim_bit = 0;
    int   aggressor_word = 0;
    int   aggressor_bit = 0;
    logic rising = 1'b1;
    logic forced = 1'b0;

    logic [15:0] clean [16];
    logic [15:0] faulty [16];
    logic [15:0] mask [2] = '{16'h0000, 16'h0000};

    task automatic clear();
        fault_class = NONE;
        for (int word = 0; word < 16; word++) begin
            clean[word] = 'x;
            faulty[word] = 'x;
        end
        mask[0] = 16'h0000;
        mask[1] = 16'h0000;
    endtask

    task automatic inject(input int new_class, input int new_port, input int new_victim_word,
                          input int new_victim_bit, input int new_aggressor_word, input int new_aggressor_bit,
                          input logic new_rising, input logic new_forced);
        fault_class = new_class;
        port = new_port;
        victim_word = new_victim_word;
        victim_bit = new_victim_bit;
        aggressor_word = new_aggressor_word;
        aggressor_bit = new_aggressor_bit;
        rising = new_rising;
        forced = new_forced;
    endtask

    function automatic int target(input logic [3:0] address);
        if (fault_class == ADDRESS && address == aggressor_word)
            return victim_word;
        return address;
    endfunction

    // A transition needs a known old value, so the first write after the shadow is cleared moves nothing.
    function automatic logic moves(input logic old_value, input logic new_value);
        if (rising)
            return old_value === 1'b0 && new_value === 1'b1;
        return old_value === 1'b1 && new_value === 1'b0;
    endfunction

    function automatic logic [15:0] read_faulty(input logic [3:0] address);
        logic [15:0] word;
        int index;
        index = target(address);
        word = faulty[index];
        if (index == victim_word && fault_class == STUCK_AT_0)
            word[victim_bit] = 1'b0;
        if (index == victim_word && fault_class == STUCK_AT_1)
            word[victim_bit] = 1'b1;
        return word;
    endfunction

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        logic [15:0] old_word;
        logic [15:0] new_word;
        int index;
        clean[address] = data;
        index = target(address);
        old_word = faulty[index];
        new_word = data;
        case (fault_class)
            STUCK_AT_0, STUCK_AT_1:
                if (index == victim_word)
                    new_word[victim_bit] = fault_class == STUCK_AT_1;
            TRANSITION_RISING:
                if (index == victim_word && old_word[victim_bit] === 1'b0 && data[victim_bit] === 1'b1)
                    new_word[victim_bit] = 1'b0;
            TRANSITION_FALLING:
                if (index == victim_word && old_word[victim_bit] === 1'b1 && data[victim_bit] === 1'b0)
                    new_word[victim_bit] = 1'b1;
            INVERSION_BITS, IDEMPOTENT_BITS:
                // the victim bit takes the value the write gave it, then the fault acts on it
                if (index == victim_word && moves(old_word[aggressor_bit], data[aggressor_bit]))
                    new_word[victim_bit] = fault_class == INVERSION_BITS ? ~data[victim_bit] : forced;
            default: ;
        endcase
        faulty[index] = new_word;
        if ((fault_class == INVERSION_WORDS || fault_class == IDEMPOTENT_WORDS) && index == aggressor_word
                && moves(old_word[aggressor_bit], new_word[aggressor_bit]))
            faulty[victim_word][victim_bit] = fault_class == INVERSION_WORDS ? ~faulty[victim_word][victim_bit]
                                                                             : forced;
    endtask

    // Writes and reads as the input latches take them at the rising edge
    always @(posedge CLK) begin
        if (MACRO_WE === 1'b1) begin
            write(MACRO_A, MACRO_D);
        end else begin
            if (MACRO_RE === 1'b1)
                mask[0] = fault_class != NONE && port == 0 ? read_faulty(MACRO_A) ^ clean[MACRO_A] : 16'h0000;
            if (MACRO_REB === 1'b1)
                mask[1] = fault_class != NONE && port == 1 ? read_faulty(MACRO_AB) ^ clean[MACRO_AB] : 16'h0000;
        end
    end

    assign Q = MODEL_Q ^ mask[0];
    assign QB = MODEL_QB ^ mask[1];

endmodule

// March self-test collar around the model: the fault-free march, then every listed fault through each port
module curkey_bist_tb;

    localparam real PERIOD = 10.0;
    localparam real SETTLE = 1.0;
    localparam int MARCH_CYCLES = 321;
    localparam int MARCH_WRITES = 160;
    localparam int MARCH_READS = 160;
    localparam int CYCLE_LIMIT = 400;
    localparam int PASS_CYCLES = 4;
    localparam int CLASSES = 10;
    localparam int PAIR_SEED = 1;
    localparam int WORD_PAIRS = 24;
    localparam int BIT_WORD_FIRST = 0;
    localparam int BIT_WORD_LAST = 15;

    logic        CLK = 1'b0;
    logic        MODEL_RST_N = 1'b0;
    logic        BIST_RST_N = 1'b0;
    logic        BIST_START = 1'b0;
    logic        BIST_DONE;
    logic        BIST_FAIL;

    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    logic        WE = 1'b0;
    logic        RE = 1'b0;
    logic [3:0]  AB = '0;
    logic        REB = 1'b0;

    logic [3:0]  MACRO_A;
    logic [15:0] MACRO_D;
    logic        MACRO_WE;
    logic        MACRO_RE;
    logic [3:0]  MACRO_AB;
    logic        MACRO_REB;
    logic [15:0] MODEL_Q;
    logic [15:0] MODEL_QB;
    logic [15:0] Q;
    logic [15:0] QB;

    curkey_bist collar (
        .CLK, .RST_N(BIST_RST_N), .BIST_START, .BIST_DONE, .BIST_FAIL, .A, .D, .WE, .RE, .AB, .REB,
        .MACRO_A, .MACRO_D, .MACRO_WE, .MACRO_RE, .MACRO_AB, .MACRO_REB, .Q, .QB
    );

    curkey_model dut (
        .CLK, .RST_N(MODEL_RST_N), .RE(MACRO_RE), .WE(MACRO_WE), .A(MACRO_A), .D(MACRO_D), .DLY(2'b01),
        .REB(MACRO_REB), .AB(MACRO_AB), .Q(MODEL_Q), .QB(MODEL_QB)
    );

    curkey_fault_injector injector (
        .CLK, .MACRO_A, .MACRO_D, .MACRO_WE, .MACRO_RE, .MACRO_AB, .MACRO_REB, .MODEL_Q, .MODEL_QB, .Q, .QB
    );

    always #(PERIOD / 2) CLK = ~CLK;

    int failures = 0;
    int cycles = 0;
    int injected [CLASSES];
    int detected [CLASSES];
    string class_names [CLASSES] = '{"none", "stuck_at_0", "stuck_at_1", "transition_rising",
                                     "transition_falling", "address", "inversion_words", "idempotent_words",
                                     "inversion_bits", "idempotent_bits"};

    // Operations at the macro's pins, one per rising edge from the start until BIST_DONE
    logic counting = 1'b0;
    int operations;
    int writes;
    int reads;
    int first_read;
    int last_read;
    int enable_falls [$];

    always @(posedge CLK) begin
        if (counting) begin
            operations++;
            if (operations == 1) begin
                // the wake cycle: both read enables high and no write
                if (MACRO_WE !== 1'b0 || MACRO_RE !== 1'b1 || MACRO_REB !== 1'b1)
                    failures++;
            end else if (MACRO_WE === 1'b1) begin
                writes++;
            end else if (MACRO_WE === 1'b0 && MACRO_RE === 1'b1 && MACRO_REB === 1'b1
                         && MACRO_A === MACRO_AB) begin
                reads++;
            end else begin
                failures++;
            end
            if (MACRO_WE === 1'b0 && MACRO_RE === 1'b1) begin
                if (first_read == 0)
                    first_read = operations;
                last_read = operations;
            end
        end
    end

    // Each fall of a read enable, by the number of operations before it
    always @(negedge MACRO_RE or negedge MACRO_REB)
        if (counting)
            enable_falls.push_back(operations);

    // One march from BIST_START, judged at the pins; BIST_FAIL is returned for the caller to judge
    task automatic run_march(output logic fail);
        @(posedge CLK);
        #(SETTLE);
        BIST_RST_N = 1'b0;
        #(SETTLE);
        BIST_RST_N = 1'b1;
        operations = 0;
        writes = 0;
        reads = 0;
        first_read = 0;
        last_read = 0;
        enable_falls.delete();
        BIST_START = 1'b1;

        @(negedge CLK);
        counting = 1'b1;
        #(SETTLE);
        BIST_START = 1'b0;
        if (BIST_DONE !== 1'b0 || BIST_FAIL !== 1'b0)
            failures++;
        cycles = 0;
        while (BIST_DONE !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(negedge CLK);
            #(SETTLE);
            cycles++;
        end
        counting = 1'b0;

        if (cycles != MARCH_CYCLES || writes != MARCH_WRITES || reads != MARCH_READS)
            failures++;
        foreach (enable_falls[index])
            if (enable_falls[index] >= first_read && enable_falls[index] < last_read)
                failures++;
        fail = BIST_FAIL;
    endtask

    task automatic run_fault(input int fault_class, input int port, input int victim_word, input int victim_bit,
                             input int aggressor_word, input int aggressor_bit, input logic rising,
                             input logic forced);
        logic fail;
        injector.clear();
        injector.inject(fault_class, port, victim_word, victim_bit, aggressor_word, aggressor_bit, rising, forced);
        run_march(fail);
        injected[fault_class]++;
        if (fail === 1'b1)
            detected[fault_class]++;
        else
            $display("ESCAPE %s port %s victim word %0d bit %0d aggressor word %0d bit %0d %s forced %b",
                     class_names[fault_class], port == 0 ? "A" : "B", victim_word, victim_bit, aggressor_word,
                     aggressor_bit, rising ? "rising" : "falling", forced);
    endtask

    // The collar passes the system's pins through while idle
    task automatic check_pass_through();
        for (int cycle = 0; cycle < PASS_CYCLES; cycle++) begin
            @(negedge CLK);
            A = 4'(cycle * 5 + 3);
            D = 16'(16'h9c31 * (cycle + 1));
            WE = cycle % 2;
            RE = cycle != 1;
            AB = 4'(15 - cycle * 3);
            REB = cycle >= 2;
            #(SETTLE);
            if (MACRO_A !== A || MACRO_D !== D || MACRO_WE !== WE || MACRO_RE !== RE || MACRO_AB !== AB
                    || MACRO_REB !== REB)
                failures++;
        end
        @(negedge CLK);
        WE = 1'b0;
        RE = 1'b0;
        REB = 1'b0;
    endtask

    initial begin
        logic fail;
        int march_cycles;
        int march_writes;
        int march_reads;
        int seed;
        int pair_first [$];
        int pair_second [$];
        foreach (injected[index]) begin
            injected[index] = 0;
            detected[index] = 0;
        end
        injector.clear();
        #(PERIOD * 2 + SETTLE);
        MODEL_RST_N = 1'b1;
        BIST_RST_N = 1'b1;

        check_pass_through();

        // Fault-free march
        run_march(fail);
        if (fail !== 1'b0)
            failures++;
        march_cycles = cycles;
        march_writes = writes;
        march_reads = reads;

        // Single cells: every cell of the array
        for (int port = 0; port < 2; port++)
            for (int word = 0; word < 16; word++)
                for (int bit_index = 0; bit_index < 16; bit_index++) begin
                    run_fault(injector.STUCK_AT_0, port, word, bit_index, 0, 0, 1'b0, 1'b0);
                    run_fault(injector.STUCK_AT_1, port, word, bit_index, 0, 0, 1'b0, 1'b0);
                    run_fault(injector.TRANSITION_RISING, port, word, bit_index, 0, 0, 1'b1, 1'b0);
                    run_fault(injector.TRANSITION_FALLING, port, word, bit_index, 0, 0, 1'b0, 1'b0);
                end

        // Word pairs: a fixed sample of unordered pairs, each in both orders and coupled at bit
        // (first + second) mod 16, so both orders of a pair share their bit
        seed = PAIR_SEED;
        while (pair_first.size() < WORD_PAIRS) begin
            int first;
            int second;
            logic known;
            first = $unsigned($random(seed)) % 16;
            second = $unsigned($random(seed)) % 16;
            known = first == second;
            foreach (pair_first[index])
                if (pair_first[index] == first && pair_second[index] == second
                        || pair_first[index] == second && pair_second[index] == first)
                    known = 1'b1;
            if (!known) begin
                pair_first.push_back(first);
                pair_second.push_back(second);
                $display("PAIR %0d %0d", first, second);
            end
        end
        for (int port = 0; port < 2; port++)
            foreach (pair_first[index])
                for (int order = 0; order < 2; order++) begin
                    int aggressor;
                    int victim;
                    int bit_index;
                    aggressor = order == 0 ? pair_first[index] : pair_second[index];
                    victim = order == 0 ? pair_second[index] : pair_first[index];
                    bit_index = (aggressor + victim) % 16;
                    run_fault(injector.ADDRESS, port, victim, 0, aggressor, 0, 1'b0, 1'b0);
                    for (int direction = 0; direction < 2; direction++) begin
                        run_fault(injector.INVERSION_WORDS, port, victim, bit_index, aggressor, bit_index,
                                  direction == 0, 1'b0);
                        for (int value = 0; value < 2; value++)
                            run_fault(injector.IDEMPOTENT_WORDS, port, victim, bit_index, aggressor, bit_index,
                                      direction == 0, value == 1);
                    end
                end

        // Every pair of neighbouring bits in both directions, in the first and the last word
        for (int port = 0; port < 2; port++)
            for (int word = BIT_WORD_FIRST; word <= BIT_WORD_LAST; word += BIT_WORD_LAST - BIT_WORD_FIRST)
                for (int aggressor = 0; aggressor < 16; aggressor++)
                    for (int victim = aggressor - 1; victim <= aggressor + 1; victim += 2) begin
                        if (victim < 0 || victim > 15)
                            continue;
                        for (int direction = 0; direction < 2; direction++) begin
                            run_fault(injector.INVERSION_BITS, port, word, victim,
                                      word, aggressor, direction == 0, 1'b0);
                            for (int value = 0; value < 2; value++)
                                run_fault(injector.IDEMPOTENT_BITS, port, word, victim,
                                          word, aggressor, direction == 0, value == 1);
                        end
                    end

        for (int index = 1; index < CLASSES; index++) begin
            $display("RESULT curkey_bist_tb %s_injected %0d", class_names[index], injected[index]);
            $display("RESULT curkey_bist_tb %s_detected %0d", class_names[index], detected[index]);
        end
        $display("RESULT curkey_bist_tb failures %0d", failures);
        $display("RESULT curkey_bist_tb cycles %0d", march_cycles);
        $display("RESULT curkey_bist_tb writes %0d", march_writes);
        $display("RESULT curkey_bist_tb reads %0d", march_reads);
        $display("END curkey_bist_tb");
        $finish;
    end

endmodule
