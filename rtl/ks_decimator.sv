module ks_decimator (
    input  logic        CLK,
    input  logic        PD,
    input  logic        BIT,
    input  logic        CYCLE_A,
    output logic [21:0] DATA,
    output logic        VALID,
    output logic        READY
);

    localparam int WIDTH = 23;
    localparam int WAKE_CYCLES = 40;
    localparam int FLUSH_WORDS = 3;
    localparam logic signed [WIDTH-1:0] DATA_MAX = (1 <<< 21) - 1;
    localparam logic signed [WIDTH-1:0] DATA_MIN = -(1 <<< 21);

    // reset synchroniser
    logic [1:0] release_sync;
    logic reset_n;

    always_ff @(posedge CLK or posedge PD)
        if (PD) release_sync <= '0;
        else    release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // BIT and CYCLE_A change up to 50 ns after the rising edge and then hold for the
    // whole fast cycle, so they are captured on the falling edge, in the middle of that eye.
    logic bit_sample, cycle_a_sample;

    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) begin
            bit_sample     <= 1'b0;
            cycle_a_sample <= 1'b0;
        end else begin
            bit_sample     <= BIT;
            cycle_a_sample <= CYCLE_A;
        end

    // wake wait
    logic [5:0] wake_count;
    logic awake;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)   wake_count <= '0;
        else if (!awake) wake_count <= wake_count + 6'd1;

    assign awake = wake_count == WAKE_CYCLES;

    // pair means
    logic a_bit, a_seen, pair_done;
    logic signed [1:0] pair_mean;

    assign pair_done = !cycle_a_sample && a_seen;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            a_bit     <= 1'b0;
            a_seen    <= 1'b0;
            pair_mean <= '0;
        end else if (cycle_a_sample) begin
            a_bit  <= bit_sample;
            a_seen <= 1'b1;
        end else if (a_seen) begin
            a_seen    <= 1'b0;
            pair_mean <= (a_bit && bit_sample) ? 2'sd1 : (a_bit || bit_sample) ? 2'sd0 : -2'sd1;
        end

    // filter start and decimation phase
    logic running;
    logic [6:0] phase;
    logic take;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            running <= 1'b0;
            phase   <= '0;
        end else if (!running) begin
            running <= awake && pair_done;
            phase   <= '0;
        end else begin
            phase <= phase + 7'd1;
        end

    assign take = running && phase == '0;

    // integrators
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else if (!running) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + WIDTH'(pair_mean);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end

    // combs at the output rate
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;

    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
        end else if (take) begin
            delay1 <= integrator3;
            delay2 <= comb1;
            delay3 <= comb2;
        end

    // flush count and output
    logic [1:0] words_taken;
    logic flushed;

    assign flushed = words_taken == FLUSH_WORDS;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            words_taken <= '0;
            VALID       <= 1'b0;
            READY       <= 1'b0;
            DATA        <= '0;
        end else begin
            READY <= take && flushed;
            if (take && !flushed) words_taken <= words_taken + 2'd1;
            if (take && flushed) begin
                VALID <= 1'b1;
                DATA  <= comb3 > DATA_MAX ? DATA_MAX[21:0] : comb3 < DATA_MIN ? DATA_MIN[21:0] : comb3[21:0];
            end
        end

endmodule
