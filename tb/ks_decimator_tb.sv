`timescale 1ns / 1ps

module ks_decimator_tb;

    localparam real PERIOD = 15625.0;
    localparam real SOURCE_DELAY = 50.0;
    localparam real FULL_SCALE = 0.6;
    localparam real SINE_HZ = 70.0;
    localparam int WAKE_EDGES = 42;
    localparam int FLUSH_CYCLES = 385;
    localparam int DECIMATION = 128;
    localparam int DATA_MAX = (1 << 21) - 1;
    localparam int DATA_MIN = -(1 << 21);

    // Any sinc3-weighted mean of the pair means differs from the input by
    // (1/a1) sum(dw u1), so the error is at most (peak pair weight)/a1 times the
    // span of u1: 2 x 12288 / 0.4 x 0.7 counts, with 0.7 the largest u1 span of
    // the ideal loop at these inputs (0.63) rounded up.
    localparam int DC_TOLERANCE = 43008;

    logic clk = 1'b0;
    logic pd = 1'b1;
    real vin = 0.0;
    logic pattern_on = 1'b0;
    logic pattern_bit = 1'b0, pattern_cycle_a = 1'b1;
    logic model_bit, model_cycle_a;
    real v1, v2;
    logic bit_in, cycle_a_in;
    logic [21:0] data;
    logic valid, ready;

    always #(PERIOD / 2) clk = !clk;

    ks_modulator_model modulator (
        .CLK(clk), .PD(pd), .VIN(vin), .BIT(model_bit), .CYCLE_A(model_cycle_a), .V1(v1), .V2(v2)
    );

    assign bit_in = pattern_on ? pattern_bit : model_bit;
    assign cycle_a_in = pattern_on ? pattern_cycle_a : model_cycle_a;

    ks_decimator dut (
        .CLK(clk), .PD(pd), .BIT(bit_in), .CYCLE_A(cycle_a_in), .DATA(data), .VALID(valid), .READY(ready)
    );

    int failures = 0;
    int reset_unknowns = 0;
    int bits_file, words_file;
    string case_name = "power_up";

    // Icarus gives $isunknown of a concatenation as 1, so the reduction XOR is used.
    function automatic bit unknown_outputs();
        return ^{data, valid, ready} === 1'bx;
    endfunction

    // outputs known at every falling edge
    always @(negedge clk)
        if (unknown_outputs()) begin
            reset_unknowns++;
            $display("FAIL %s: unknown output at %0.3f us with PD=%b (DATA=%b VALID=%b READY=%b)",
                     case_name, $realtime / 1000.0, pd, data, valid, ready);
        end

    // rising edges since PD fell
    int cycle = 0;
    always @(posedge clk) cycle <= pd ? 0 : cycle + 1;

    // sources
    typedef enum {NONE, DC, SINE, ONES, ZEROS, FIXED, RANDOM} source_kind;
    source_kind source = NONE;
    real value;
    int first_a, seed;
    logic [15:0] lfsr;
    logic pattern_a_bit;

    function automatic logic [15:0] lfsr_next(logic [15:0] state);
        return {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]};
    endfunction

    always @(posedge clk) begin
        int next;
        next = pd ? 0 : cycle + 1;
        if (pd || next < first_a) begin
            pattern_cycle_a <= #(SOURCE_DELAY) 1'b1;
            pattern_bit <= #(SOURCE_DELAY) 1'b0;
        end else begin
            logic is_a, level;
            is_a = (next - first_a) % 2 == 0;
            if (is_a) begin
                lfsr = lfsr_next(lfsr);
                pattern_a_bit = lfsr[0];
            end
            case (source)
                ONES:    level = 1'b1;
                ZEROS:   level = 1'b0;
                FIXED:   level = is_a;
                RANDOM:  level = is_a ? pattern_a_bit : !pattern_a_bit;
                default: level = 1'b0;
            endcase
            pattern_cycle_a <= #(SOURCE_DELAY) is_a;
            pattern_bit <= #(SOURCE_DELAY) level;
        end
    end

    // VIN moves 1 ns after each clock edge to avoid a race with a model that samples on an edge
    always @(clk)
        if (source == SINE) #1 vin = value * $sin(2.0 * 3.14159265358979 * SINE_HZ * $realtime * 1e-9);

    // record of every fast cycle
    logic recording = 1'b0;
    int valid_from, cycle_a_history;
    always @(negedge clk)
        if (recording && cycle > 0) $fdisplay(bits_file, "%s %0d %0d %0d", case_name, cycle, bit_in, cycle_a_in);

    // expected VALID edge, from the CYCLE_A that the decimator sees
    always @(negedge clk)
        if (pd) begin
            valid_from = 0;
            cycle_a_history = 0;
        end else begin
            // a cycle B after a cycle A ends at edge cycle + 1
            if (valid_from == 0 && !cycle_a_in && cycle_a_history[0] && cycle + 1 > WAKE_EDGES)
                valid_from = cycle + 1 + FLUSH_CYCLES;
            cycle_a_history = {cycle_a_history[30:0], cycle_a_in};
        end

    task automatic fail(string message);
        failures++;
        $display("FAIL %s: %s", case_name, message);
    endtask

    function automatic int signed_data(logic [21:0] word);
        return int'($signed(word));
    endfunction

    task automatic power_down(int cycles);
        pd = 1'b1;
        #1;
        if (valid !== 1'b0 || ready !== 1'b0 || data !== '0) begin
            reset_unknowns += unknown_outputs();
            fail($sformatf("outputs not cleared 1 ns after PD rose (DATA=%h VALID=%b READY=%b)", data, valid, ready));
        end
        repeat (cycles) @(negedge clk);
    endtask

    task automatic run_case(int words);
        int taken, worst, expected, word;
        real target;

        lfsr = 16'(seed);
        recording = 1'b1;

        // release PD a quarter period after a rising edge
        @(posedge clk);
        #(PERIOD / 4);
        pd = 1'b0;

        // VALID and READY against the flush
        taken = 0;
        worst = 0;
        target = 2.0 ** 21 * value / FULL_SCALE;
        while (taken < words) begin
            @(negedge clk);
            if (cycle > 4 * FLUSH_CYCLES && valid_from == 0) begin
                fail("no cycle B ended after the wake wait");
                break;
            end
            if (valid_from != 0 && cycle > valid_from + words * DECIMATION) begin
                fail($sformatf("only %0d of %0d words by cycle %0d", taken, words, cycle));
                break;
            end
            expected = (valid_from != 0 && cycle >= valid_from) ? 1 : 0;
            if (valid !== expected[0])
                fail($sformatf("VALID=%b in cycle %0d, expected %0d (rise in cycle %0d)", valid, cycle, expected, valid_from));
            if (ready !== (expected[0] && (cycle - valid_from) % DECIMATION == 0))
                fail($sformatf("READY=%b in cycle %0d, words every %0d cycles from cycle %0d", ready, cycle, DECIMATION, valid_from));
            if (ready !== 1'b1) continue;

            // words
            word = signed_data(data);
            $fdisplay(words_file, "%s %0d %0d", case_name, cycle, word);
            taken++;
            case (source)
                DC:
                    if (word - target > DC_TOLERANCE || target - word > DC_TOLERANCE) fail($sformatf("DATA %0d against %0.0f for %0.3f V", word, target, value));
                ONES:
                    if (word != DATA_MAX) fail($sformatf("DATA %0d for all ones, expected %0d", word, DATA_MAX));
                ZEROS:
                    if (word != DATA_MIN) fail($sformatf("DATA %0d for all zeros, expected %0d", word, DATA_MIN));
                FIXED, RANDOM:
                    if (word != 0) fail($sformatf("DATA %0d for pairs whose two bits differ, expected 0", word));
            endcase
            if (word > worst || -word > worst) worst = word < 0 ? -word : word;
        end
        $display("case %s: %0d words, VALID from cycle %0d, largest |DATA| %0d", case_name, taken, valid_from, worst);

        recording = 1'b0;
        power_down(4);
    endtask

    // cases
    initial begin
        string cases_path, out_path, line;
        int cases_file, words, count;

        if (!$value$plusargs("cases=%s", cases_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("FAIL bench: +cases=FILE and +out=FOLDER are needed");
            $finish;
        end
        cases_file = $fopen(cases_path, "r");
        bits_file = $fopen({out_path, "/bits.txt"}, "w");
        words_file = $fopen({out_path, "/words.txt"}, "w");
        if (cases_file == 0 || bits_file == 0 || words_file == 0) begin
            $display("FAIL bench: cannot open %s or write in %s", cases_path, out_path);
            $finish;
        end

        // reset test with PD high from power-up
        source = NONE;
        first_a = 0;
        seed = 1;
        repeat (8) @(negedge clk);
        if (valid !== 1'b0 || ready !== 1'b0 || data !== '0)
            fail($sformatf("outputs in power-down DATA=%h VALID=%b READY=%b", data, valid, ready));

        count = 0;
        while ($fgets(line, cases_file)) begin
            string name, kind;
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %s %f %d %d", name, kind, value, first_a, words) != 5) begin
                $display("FAIL bench: cannot read the case line '%s'", line);
                failures++;
                continue;
            end
            if (kind == "dc") source = DC;
            else if (kind == "sine") source = SINE;
            else if (kind == "ones") source = ONES;
            else if (kind == "zeros") source = ZEROS;
            else if (kind == "fixed") source = FIXED;
            else if (kind == "random") source = RANDOM;
            else begin
                $display("FAIL bench: unknown source '%s' in the case line '%s'", kind, line);
                failures++;
                continue;
            end
            seed = int'(value);
            case_name = name;
            pattern_on = !(source == DC || source == SINE);
            vin = source == DC ? value : 0.0;
            run_case(words);
            count++;
        end
        $fclose(bits_file);
        $fclose(words_file);

        if (count == 0) begin
            $display("FAIL bench: no case in %s", cases_path);
            failures++;
        end
        $display("cases = %0d", count);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
