`timescale 1ps/1fs

// Real-number model of the Curkey register file, for d_cosim and the logic bench.
// The pins pass the input latches of curkey_ctrl, whose OPEN signal falls just after CLK rises and
// rises again once CLK is low and the replica word lines have fallen. At a rising edge the latched WE writes
// the latched data, or else the latched RE reads, and Q first drops as the output latch opens on the precharged
// global bit line, then takes the word after the decoder, local bit line, global bit line and latch stages.
// Port B (AB, REB, QB) reads in the same way with its own stage delays and window; WE wins over both ports,
// and each port's output holds its last read.
// Delays are reals in picoseconds and leakages in microamperes, read for one corner from a file of
// `name value` lines (PARAMETER_FILE, or +curkey_params=PATH), with typical values when neither is given.

module curkey_model #(
    parameter string PARAMETER_FILE = ""
) (
    input  logic        CLK, RST_N, RE, WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [1:0]  DLY,
    input  logic        REB,
    input  logic [3:0]  AB,
    output logic [15:0] Q,
    output logic [15:0] QB
);

    // Typical values, from the parameter file of the model bench at tt, 1.8 V and 27 C on the design of commit
    // bdf23d8 (signoff sim signoff/curkey.toml model --corner tt), both ports read in its block decks
    real t_decoder_ps      = 511.8;
    real t_lbl_ps          = 122.9;
    real t_gbl_ps          = 132.3;
    real t_latch_ps        = 166.0;
    real t_open_q_ps       = 439.0;
    real window_00_ps      = 597.1;
    real window_01_ps      = 569.2;
    real window_10_ps      = 548.1;
    real window_11_ps      = 533.5;
    real t_open_close_ps   = 33.4;
    real t_open_reopen_ps  = 1077.7;
    real leak_array_ua     = 0.0803;
    real leak_periphery_ua = 0.196;
    real leak_bias_ua      = 0.0183;
    real t_decoder_b_ps    = 506.9;
    real t_lbl_b_ps        = 115.6;
    real t_gbl_b_ps        = 118.8;
    real t_latch_b_ps      = 162.3;
    real t_open_q_b_ps     = 439.0;
    real window_b_00_ps    = 596.3;
    real window_b_01_ps    = 568.6;
    real window_b_10_ps    = 547.5;
    real window_b_11_ps    = 533.0;
    real leak_bias_b_ua    = 0.0183;

    real t_access_ps;
    real t_access_b_ps;
    real standby_leakage_ua;

    // Parameter file
    // Icarus compares strings in a case statement wrongly, so the names go through an if chain.
    function automatic void set_parameter(input string name, input real value);
        if (name == "t_decoder_ps") t_decoder_ps = value;
        else if (name == "t_lbl_ps") t_lbl_ps = value;
        else if (name == "t_gbl_ps") t_gbl_ps = value;
        else if (name == "t_latch_ps") t_latch_ps = value;
        else if (name == "t_open_q_ps") t_open_q_ps = value;
        else if (name == "window_00_ps") window_00_ps = value;
        else if (name == "window_01_ps") window_01_ps = value;
        else if (name == "window_10_ps") window_10_ps = value;
        else if (name == "window_11_ps") window_11_ps = value;
        else if (name == "t_open_close_ps") t_open_close_ps = value;
        else if (name == "t_open_reopen_ps") t_open_reopen_ps = value;
        else if (name == "leak_array_ua") leak_array_ua = value;
        else if (name == "leak_periphery_ua") leak_periphery_ua = value;
        else if (name == "leak_bias_ua") leak_bias_ua = value;
        else if (name == "t_decoder_b_ps") t_decoder_b_ps = value;
        else if (name == "t_lbl_b_ps") t_lbl_b_ps = value;
        else if (name == "t_gbl_b_ps") t_gbl_b_ps = value;
        else if (name == "t_latch_b_ps") t_latch_b_ps = value;
        else if (name == "t_open_q_b_ps") t_open_q_b_ps = value;
        else if (name == "window_b_00_ps") window_b_00_ps = value;
        else if (name == "window_b_01_ps") window_b_01_ps = value;
        else if (name == "window_b_10_ps") window_b_10_ps = value;
        else if (name == "window_b_11_ps") window_b_11_ps = value;
        else if (name == "leak_bias_b_ua") leak_bias_b_ua = value;
        else $fatal(1, "curkey_model: unknown parameter %s", name);
    endfunction

    // A file must give every value, so that a short file never runs on typical ones.
    localparam int PARAMETERS = 24;

    task automatic read_parameters(input string path);
        int    file;
        int    fields;
        int    count;
        string line;
        string name;
        string rest;
        real   value;
        string seen[$];
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "curkey_model: cannot open parameter file %s", path);
        count = 0;
        while ($fgets(line, file) > 0) begin
            name = "";
            fields = $sscanf(line, "%s", name);
            if (fields < 1 || name == "" || name.substr(0, 0) == "#")
                continue;
            rest = "";
            fields = $sscanf(line, "%s %g %s", name, value, rest);
            if (fields != 2)
                $fatal(1, "curkey_model: unparsed line in %s: %s", path, line);
            foreach (seen[index])
                if (seen[index] == name)
                    $fatal(1, "curkey_model: %s gives %s twice", path, name);
            seen.push_back(name);
            set_parameter(name, value);
            count++;
        end
        $fclose(file);
        if (count != PARAMETERS)
            $fatal(1, "curkey_model: %s gives %0d values, %0d expected", path, count, PARAMETERS);
    endtask

    initial begin
        string path;
        path = PARAMETER_FILE;
        void'($value$plusargs("curkey_params=%s", path));
        if (path != "")
            read_parameters(path);
        t_access_ps = t_decoder_ps + t_lbl_ps + t_gbl_ps + t_latch_ps;
        t_access_b_ps = t_decoder_b_ps + t_lbl_b_ps + t_gbl_b_ps + t_latch_b_ps;
        standby_leakage_ua = leak_array_ua + leak_periphery_ua + leak_bias_ua + leak_bias_b_ua;
        if (path == "")
            $display("curkey_model: parameters from typical defaults");
        else
            $display("curkey_model: parameters from %s", path);
        $display("curkey_model: t_decoder_ps = %0.3f", t_decoder_ps);
        $display("curkey_model: t_lbl_ps = %0.3f", t_lbl_ps);
        $display("curkey_model: t_gbl_ps = %0.3f", t_gbl_ps);
        $display("curkey_model: t_latch_ps = %0.3f", t_latch_ps);
        $display("curkey_model: t_access_ps = %0.3f", t_access_ps);
        $display("curkey_model: t_open_q_ps = %0.3f", t_open_q_ps);
        $display("curkey_model: window_01_ps = %0.3f", window_01_ps);
        $display("curkey_model: t_decoder_b_ps = %0.3f", t_decoder_b_ps);
        $display("curkey_model: t_lbl_b_ps = %0.3f", t_lbl_b_ps);
        $display("curkey_model: t_gbl_b_ps = %0.3f", t_gbl_b_ps);
        $display("curkey_model: t_latch_b_ps = %0.3f", t_latch_b_ps);
        $display("curkey_model: t_access_b_ps = %0.3f", t_access_b_ps);
        $display("curkey_model: t_open_q_b_ps = %0.3f", t_open_q_b_ps);
        $display("curkey_model: window_b_01_ps = %0.3f", window_b_01_ps);
        $display("curkey_model: leak_array_ua = %0.6g", leak_array_ua);
        $display("curkey_model: leak_periphery_ua = %0.6g", leak_periphery_ua);
        $display("curkey_model: leak_bias_ua = %0.6g", leak_bias_ua);
        $display("curkey_model: leak_bias_b_ua = %0.6g", leak_bias_b_ua);
        $display("curkey_model: standby_leakage_ua = %0.6g", standby_leakage_ua);
    end

    // Input latches
    logic        open_latches = 1'b1;
    logic [3:0]  address;
    logic [15:0] data;
    logic        write_enable;
    logic        read_enable;
    logic [3:0]  address_b;
    logic        read_enable_b;

    curkey_ctrl latches (
        .OPEN(open_latches), .RST_N(RST_N), .A(A), .D(D), .WE(WE), .RE(RE), .AB(AB), .REB(REB),
        .AL(address), .DL(data), .WEL(write_enable), .REL(read_enable), .ABL(address_b), .RELB(read_enable_b)
    );

    // Open signal of the precharge generator
    // After a read or write OPEN waits for the replica word lines, which the bench measures as
    // t_open_reopen_ps from CLK falling. In an idle cycle only the gate's own delay remains, taken as that of
    // its falling edge.
    logic cycle_active = 1'b0;

    always @(posedge CLK) begin
        cycle_active = (write_enable !== 1'b0) || (read_enable !== 1'b0) || (read_enable_b !== 1'b0);
        open_latches <= #(t_open_close_ps) 1'b0;
    end

    always @(negedge CLK)
        open_latches <= #(cycle_active ? t_open_reopen_ps : t_open_close_ps) 1'b1;

    // Forced-off window of the selected code, port A (0) or B (1)
    function automatic real window_ps(input int port, input logic [1:0] code);
        case (code)
            2'b00:   return port == 0 ? window_00_ps : window_b_00_ps;
            2'b01:   return port == 0 ? window_01_ps : window_b_01_ps;
            2'b10:   return port == 0 ? window_10_ps : window_b_10_ps;
            2'b11:   return port == 0 ? window_11_ps : window_b_11_ps;
            default: return -1.0;
        endcase
    endfunction

    // Storage and read, port A (0) and port B (1)
    logic [15:0] memory [16];
    logic        latch_open [2] = '{1'b0, 1'b0};
    int unsigned read_count [2] = '{0, 0};

    initial begin
        Q = 'x;
        QB = 'x;
        for (int word = 0; word < 16; word++)
            memory[word] = 'x;
    end

    task automatic set_output(input int port, input logic [15:0] word);
        if (port == 0)
            Q = word;
        else
            QB = word;
    endtask

    // Output latch, from its opening on the precharged line to the read word. A stored 1 discharges its local
    // bit line, so when T rises before that line has crossed half supply the keeper fights the stack and the
    // bit is unknown. Data that arrive after CLK has fallen find the latch closed.
    task automatic deliver(input int port, input int unsigned number, input logic [15:0] word, input real window);
        logic [15:0] result;
        real opening;
        real access;
        real lbl;
        access = port == 0 ? t_access_ps : t_access_b_ps;
        lbl = port == 0 ? t_lbl_ps : t_lbl_b_ps;
        opening = port == 0 ? t_open_q_ps : t_open_q_b_ps;
        if (opening > access)
            opening = access;
        result = word;
        if (window < lbl)
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (word[bit_index] !== 1'b0)
                    result[bit_index] = 1'bx;
        #(opening);
        if (number == read_count[port] && latch_open[port])
            set_output(port, '0);
        #(access - opening);
        if (number == read_count[port])
            set_output(port, latch_open[port] ? result : 'x);
    endtask

    always @(negedge CLK) begin
        latch_open[0] = 1'b0;
        latch_open[1] = 1'b0;
    end

    always @(posedge CLK) begin
        if (write_enable === 1'b1) begin
            if ($isunknown(address)) begin
                for (int word = 0; word < 16; word++)
                    memory[word] = 'x;
            end else begin
                memory[address] = data;
            end
        end else if (write_enable !== 1'b0) begin
            if (!$isunknown(address))
                memory[address] = 'x;
            else
                for (int word = 0; word < 16; word++)
                    memory[word] = 'x;
            if (read_enable !== 1'b0)
                Q = 'x;
            if (read_enable_b !== 1'b0)
                QB = 'x;
        end else begin
            // In Icarus 13 a process forked inside a task saw the next call's arguments, so each port forks here.
            if (read_enable === 1'b1) begin
                read_count[0]++;
                latch_open[0] = 1'b1;
                fork
                    deliver(0, read_count[0], $isunknown(address) ? 16'hxxxx : memory[address], window_ps(0, DLY));
                join_none
            end else if (read_enable !== 1'b0) begin
                Q = 'x;
            end
            if (read_enable_b === 1'b1) begin
                read_count[1]++;
                latch_open[1] = 1'b1;
                fork
                    deliver(1, read_count[1], $isunknown(address_b) ? 16'hxxxx : memory[address_b],
                            window_ps(1, DLY));
                join_none
            end else if (read_enable_b !== 1'b0) begin
                QB = 'x;
            end
        end
    end

endmodule
