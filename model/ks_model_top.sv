`timescale 1ns/1ps

module ks_model_top;

  localparam real HALF_PERIOD = 7812.5;
  localparam real PD_RELEASE = 20000.0;
  localparam integer MAX_STEPS = 4096;

  logic CLK;
  logic PD;
  real VIN;
  logic BIT;
  logic CYCLE_A;
  real V1;
  real V2;

  // the parameter list is written for each run folder
  ks_modulator_model #(
`include "ks_model_parameters.svh"
  ) modulator (
    .CLK(CLK), .PD(PD), .VIN(VIN), .BIT(BIT), .CYCLE_A(CYCLE_A), .V1(V1), .V2(V2)
  );

  // stimulus and record settings
  string record_path;
  string steps_path;
  integer cycles;
  real dc_level;
  real sine_amplitude;
  real sine_frequency;
  real sine_phase;
  integer step_count;
  integer step_cycle [0:MAX_STEPS-1];
  real step_level [0:MAX_STEPS-1];

  integer record;
  integer recorded;
  integer fast_index;
  real cycle_start;
  logic cycle_running;
  logic seen_edge;

  function automatic real level_at(input integer slow_index);
    integer i;
    level_at = dc_level;
    for (i = 0; i < step_count; i = i + 1)
      if (step_cycle[i] <= slow_index) level_at = step_level[i];
    if (sine_amplitude != 0.0)
      level_at = level_at + sine_amplitude
                 * $sin(2.0 * 3.141592653589793 * sine_frequency * slow_index / (500.0e6 / HALF_PERIOD / modulator.MR)
                        + sine_phase);
  endfunction

  task automatic read_steps;
    integer file, found, last;
    file = $fopen(steps_path, "r");
    if (file == 0) $fatal(1, "cannot open the steps file %s", steps_path);
    step_count = 0;
    last = -1;
    while (!$feof(file)) begin
      found = $fscanf(file, "%d %f\n", step_cycle[step_count], step_level[step_count]);
      if (found == 2) begin
        if (step_cycle[step_count] <= last) $fatal(1, "steps must rise in slow cycle: %s", steps_path);
        last = step_cycle[step_count];
        step_count = step_count + 1;
        if (step_count == MAX_STEPS) $fatal(1, "more than %0d steps in %s", MAX_STEPS, steps_path);
      end
      else if (found != -1) $fatal(1, "unreadable line in the steps file %s", steps_path);
    end
    $fclose(file);
  endtask

  initial begin
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "+record=PATH is missing");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "+cycles=N (fast cycles after the wake) is missing");
    if (!$value$plusargs("dc=%f", dc_level)) dc_level = 0.0;
    if (!$value$plusargs("sine_amplitude=%f", sine_amplitude)) sine_amplitude = 0.0;
    if (!$value$plusargs("sine_frequency=%f", sine_frequency)) sine_frequency = 0.0;
    if (!$value$plusargs("sine_phase=%f", sine_phase)) sine_phase = 0.0;
    step_count = 0;
    if ($value$plusargs("steps=%s", steps_path)) read_steps();

    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "cannot write the record %s", record_path);
    $fwrite(record, "# start_ns bit cycle_a v1 v2 running\n");
    recorded = 0;
    fast_index = 0;
    seen_edge = 1'b0;
    VIN = level_at(0);

    // CLK rises at 1 ns, where the decks' 2 ns edges cross half supply
    PD = 1'b1;
    CLK = 1'b0;
    #1;
    fork
      forever begin
        CLK = 1'b1;
        #(HALF_PERIOD);
        CLK = 1'b0;
        #(HALF_PERIOD);
      end
      begin
        #(PD_RELEASE - 1.0);
        PD = 1'b0;
      end
    join
  end

  // one line a fast cycle, written at the edge that ends it
  always @(posedge CLK) begin
    if (seen_edge) begin
      $fwrite(record, "%.1f %0d %0d %.12e %.12e %0d\n", cycle_start, BIT, CYCLE_A, V1, V2, cycle_running);
      if (cycle_running) recorded = recorded + 1;
      if (recorded == cycles) begin
        $fwrite(record, "# end %0d\n", recorded);
        $fclose(record);
        $finish;
      end
    end
    if (!PD) begin
      seen_edge = 1'b1;
      cycle_start = $realtime;
      #1;
      cycle_running = modulator.running;
      if (cycle_running) begin
        VIN = level_at(fast_index / modulator.MR);
        fast_index = fast_index + 1;
      end
    end
  end

endmodule
