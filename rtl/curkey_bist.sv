`timescale 1ps/1fs

// March self-test collar between the system and the macro's pins, which it passes through in normal operation.
// A rising BIST_START runs March C- over the sixteen words with the solid and the checkerboard background,
// reading each word through both ports, in 320 operations after one cycle that wakes the read biases.
// Everything runs on the falling edge of CLK, so the pins never change near a rising edge, and Q and QB of
// each read are compared at the falling edge after it. BIST_FAIL stays high from the first wrong word.

module curkey_bist (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        BIST_START,
    output logic        BIST_DONE,
    output logic        BIST_FAIL,

    // system side
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        WE,
    input  logic        RE,
    input  logic [3:0]  AB,
    input  logic        REB,

    // macro side
    output logic [3:0]  MACRO_A,
    output logic [15:0] MACRO_D,
    output logic        MACRO_WE,
    output logic        MACRO_RE,
    output logic [3:0]  MACRO_AB,
    output logic        MACRO_REB,
    input  logic [15:0] Q,
    input  logic [15:0] QB
);

    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    typedef enum logic [1:0] {IDLE, WAKE, MARCH, CHECK_LAST} state_t;

    state_t      state;
    logic        background;    // 0 solid, 1 checkerboard
    logic [2:0]  element;       // march element, 0 to 5
    logic [3:0]  step;          // word count within the element
    logic        second;        // the write of a read-write pair
    logic        check;         // the rising edge just past read a word
    logic        start_before;  // BIST_START at the falling edge before
    logic [15:0] expected;
    logic [15:0] mismatch;      // bits that either port has read wrong since the start

    logic [3:0]  test_address;
    logic [15:0] test_data;
    logic        test_write;

    // Background values
    logic [15:0] zero_word;
    logic [15:0] one_word;
    assign zero_word = background ? 16'h5555 : 16'h0000;
    assign one_word = background ? 16'haaaa : 16'hffff;

    // Operation of the next cycle
    // Elements 1 and 3 read 0 then write 1, elements 2 and 4 read 1 then write 0; 3 and 4 count down.
    logic        next_write;
    logic [15:0] next_value;
    logic [3:0]  next_address;
    logic        last_operation;

    always_comb begin
        next_address = (element == 3'd3 || element == 3'd4) ? 4'd15 - step : step;
        if (element == 3'd0) begin
            next_write = 1'b1;
            next_value = zero_word;
        end else if (element == LAST_ELEMENT) begin
            next_write = 1'b0;
            next_value = zero_word;
        end else begin
            next_write = second;
            // the read finds what the previous element left; the write leaves the other value
            if (element == 3'd1 || element == 3'd3)
                next_value = second ? one_word : zero_word;
            else
                next_value = second ? zero_word : one_word;
        end
        last_operation = background && element == LAST_ELEMENT && step == 4'd15;
    end

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= IDLE;
            start_before <= 1'b0;
            background <= 1'b0;
            element <= 3'd0;
            step <= 4'd0;
            second <= 1'b0;
            check <= 1'b0;
            expected <= 16'h0000;
            test_address <= 4'd0;
            test_data <= 16'h0000;
            test_write <= 1'b0;
            BIST_DONE <= 1'b0;
            mismatch <= 16'h0000;
        end else begin
            // The read at the rising edge just past, through both ports. Each bit is
            // compared into its own sticky flag and the flags are ORed after the flops,
            // because a full compare into one flop misses setup in the slow Liberty
            // view when Q and QB come at the 3.5 ns access time.
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (check && (Q[bit_index] !== expected[bit_index] || QB[bit_index] !== expected[bit_index]))
                    mismatch[bit_index] <= 1'b1;
            check <= 1'b0;
            start_before <= BIST_START;
            case (state)
                IDLE: begin
                    if (BIST_START && !start_before) begin
                        // one cycle with both read enables high and no write, for the bias to wake
                        state <= WAKE;
                        background <= 1'b0;
                        element <= 3'd0;
                        step <= 4'd0;
                        second <= 1'b0;
                        test_address <= 4'd0;
                        test_data <= 16'h0000;
                        test_write <= 1'b0;
                        BIST_DONE <= 1'b0;
                        mismatch <= 16'h0000;
                    end
                end
                WAKE, MARCH: begin
                    if (last_operation)
                        state <= CHECK_LAST;
                    else
                        state <= MARCH;
                    test_address <= next_address;
                    test_data <= next_value;
                    test_write <= next_write;
                    check <= !next_write;
                    expected <= next_value;
                    if (element != 3'd0 && element != LAST_ELEMENT && !second) begin
                        second <= 1'b1;
                    end else begin
                        second <= 1'b0;
                        step <= step + 4'd1;
                        if (step == 4'd15) begin
                            if (element == LAST_ELEMENT) begin
                                element <= 3'd0;
                                background <= 1'b1;
                            end else begin
                                element <= element + 3'd1;
                            end
                        end
                    end
                end
                CHECK_LAST: begin
                    // the last read is compared above; the enables fall now
                    state <= IDLE;
                    test_write <= 1'b0;
                    BIST_DONE <= 1'b1;
                end
                default: state <= IDLE;
            endcase
        end
    end

    assign BIST_FAIL = |mismatch;

    // The collar drives the pins from the start until the last read is checked, the system otherwise
    logic active;
    assign active = state != IDLE;

    always_comb begin
        if (active) begin
            MACRO_A = test_address;
            MACRO_D = test_data;
            MACRO_WE = test_write;
            MACRO_RE = 1'b1;
            MACRO_AB = test_address;
            MACRO_REB = 1'b1;
        end else begin
            MACRO_A = A;
            MACRO_D = D;
            MACRO_WE = WE;
            MACRO_RE = RE;
            MACRO_AB = AB;
            MACRO_REB = REB;
        end
    end

endmodule
