`timescale 1ns/1ps

module ks_modulator_model #(
  parameter real VREF = 0.6,
  parameter integer MR = 2,
  parameter real FAST_RATE = 64000.0,
  parameter real PHASE_TIME = 7.8e-6,
  parameter integer WAKE_CYCLES = 16,

  // capacitors in pF, CDAC per DAC cap
  parameter real CS1 = 1.0,
  parameter real CDAC = 0.5,
  parameter real CINT1 = 2.5,
  parameter real CP1 = 0.0,
  parameter real CS2 = 0.4,
  parameter real CDAC2 = 0.2,
  parameter real CINT2 = 0.8,
  parameter real CP2 = 0.0,

  // DAC pair A/B
  parameter real DAC_MISMATCH = 0.0,
  parameter integer SHAPING = 1,
  // shaping rule as ks_clocks wires it: cap mask bit 2T + p0 puts y[2k] on cap B, next mask bit
  // 4T + 2p0 + p1 is the toggle after the pair (T = 1 names cap B, p = 1 for a +1)
  parameter integer SHAPING_CAP_MASK = 6,
  parameter integer SHAPING_NEXT_MASK = 150,

  // integrator 1 noise, input-referred
  parameter real KTC_SIGMA = 0.0,
  parameter real OTA1_SAMPLED_SIGMA = 0.0,
  parameter real OTA1_DENSITY = 0.0,
  parameter real OTA1_FLICKER_CORNER = 0.0,

  // OTA effects, a zero leaves the effect out
  parameter real OTA1_GAIN = 0.0,
  parameter real OTA1_TAU = 0.0,
  parameter real OTA1_SLEW = 0.0,
  parameter real OTA1_SWING = 0.0,
  parameter real OTA2_GAIN = 0.0,
  parameter real OTA2_TAU = 0.0,
  parameter real OTA2_SLEW = 0.0,
  parameter real OTA2_SWING = 0.0,
  parameter real INT2_SIGMA = 0.0,

  parameter real COMPARATOR_OFFSET = 0.0,
  parameter integer SEED = 1
) (
  input logic CLK,
  input logic PD,
  input real VIN,
  output logic BIT,
  output logic CYCLE_A,
  output real V1,
  output real V2
);

  localparam real PI = 3.141592653589793;
  localparam real BIT_DELAY = 50.0;
  localparam real SLOW_RATE = FAST_RATE / MR;
  localparam integer FLICKER_POLES = 6;
  localparam real LOWEST_POLE = 0.1;
  // $dist_normal returns integers, so it draws in millionths of a sigma
  localparam integer GAUSS_STEPS = 1000000;

  // loop coefficients and leakage from finite gain
  // Charge is conserved on the summing node, which sits at -v/A, with Cint, Cp and every switched cap on it
  // while integrating, so each update is u + LEAK u + GAIN a q. A gain parameter of zero (infinite gain)
  // makes LEAK exactly zero and GAIN exactly one, which keeps the ideal arithmetic bit for bit.
  localparam real A1 = CS1 / CINT1;
  localparam real A2 = CS2 / CINT2;
  localparam real B2 = CDAC2 / CINT2;
  localparam real CSUM1 = CS1 + MR * CDAC;
  localparam real CSUM2 = CS2 + CDAC2;
  localparam real LOSS1 = (OTA1_GAIN > 0.0) ? 1.0 / OTA1_GAIN : 0.0;
  localparam real LOSS2 = (OTA2_GAIN > 0.0) ? 1.0 / OTA2_GAIN : 0.0;
  localparam real DEN1 = CINT1 + (CINT1 + CP1 + CSUM1) * LOSS1;
  localparam real DEN2 = CINT2 + (CINT2 + CP2 + CSUM2) * LOSS2;
  localparam real LEAK1 = -(CSUM1 * LOSS1) / DEN1;
  localparam real LEAK2 = -(CSUM2 * LOSS2) / DEN2;
  localparam real GAIN1 = CINT1 / DEN1;
  localparam real GAIN2 = CINT2 / DEN2;

  // DAC caps relative to CDAC
  localparam real CAP_A = CDAC * (1.0 + DAC_MISMATCH / 2.0);
  localparam real CAP_B = CDAC * (1.0 - DAC_MISMATCH / 2.0);

  // white input noise per slow sample, normalised
  localparam real WHITE_SIGMA = $sqrt(KTC_SIGMA * KTC_SIGMA + OTA1_SAMPLED_SIGMA * OTA1_SAMPLED_SIGMA
                                      + OTA1_DENSITY * OTA1_DENSITY * SLOW_RATE / 2.0) / VREF;
  localparam real FLICKER_LEVEL = OTA1_DENSITY * OTA1_DENSITY * OTA1_FLICKER_CORNER * 2.0 * $ln(10.0) / PI;

  integer wake_edges;
  integer slot;
  logic running;
  real u1, u2, v1_sample;
  integer decisions [0:MR-1];
  logic toggle_b;
  logic first_on_a;
  real x, dac, step;
  integer k;

  integer white_seed, flicker_seed, int2_seed;
  real flicker_state [0:FLICKER_POLES-1];
  real flicker_pole [0:FLICKER_POLES-1];
  real flicker_gain [0:FLICKER_POLES-1];

  function automatic real settle(input real full, input real tau, input real slew);
    real size, ramp;
    size = (full < 0.0) ? -full : full;
    if (slew > 0.0 && (tau <= 0.0 || size > slew * tau)) begin
      ramp = size / slew - tau;
      if (ramp >= PHASE_TIME)
        size = slew * PHASE_TIME;
      else if (tau > 0.0)
        size = slew * ramp + (size - slew * ramp) * (1.0 - $exp(-(PHASE_TIME - ramp) / tau));
    end
    else if (tau > 0.0)
      size = size * (1.0 - $exp(-PHASE_TIME / tau));
    else
      return full;
    return (full < 0.0) ? -size : size;
  endfunction

  function automatic real clip(input real value, input real swing);
    if (swing <= 0.0) return value;
    if (value > swing / VREF) return swing / VREF;
    if (value < -swing / VREF) return -swing / VREF;
    return value;
  endfunction

  task automatic clear;
    wake_edges = 0;
    slot = 0;
    running = 1'b0;
    u1 = 0.0;
    u2 = 0.0;
    v1_sample = 0.0;
    toggle_b = 1'b0;
    first_on_a = 1'b1;
    for (k = 0; k < MR; k = k + 1) decisions[k] = 0;
    for (k = 0; k < FLICKER_POLES; k = k + 1) flicker_state[k] = 0.0;
    white_seed = SEED;
    flicker_seed = SEED ^ 32'h5bd1e995;
    int2_seed = SEED ^ 32'h27d4eb2f;
    V1 = 0.0;
    V2 = 0.0;
  endtask

  // first-order low-pass sources one decade apart sum to 1/f within 0.5 dB from 1 Hz up
  initial begin
    for (k = 0; k < FLICKER_POLES; k = k + 1) begin
      flicker_pole[k] = $exp(-2.0 * PI * LOWEST_POLE * 10.0 ** k / SLOW_RATE);
      flicker_gain[k] = (1.0 - flicker_pole[k])
                        * $sqrt(FLICKER_LEVEL * SLOW_RATE / (2.0 * LOWEST_POLE * 10.0 ** k)) / VREF;
    end
    if (WAKE_CYCLES % MR != 0)
      $fatal(1, "WAKE_CYCLES (%0d) must be a whole number of slow cycles of %0d fast cycles", WAKE_CYCLES, MR);
    // the A/B pair exists only with two fast cycles a slow cycle
    if (MR != 2 && (DAC_MISMATCH != 0.0 || SHAPING != 0))
      $fatal(1, "DAC_MISMATCH (%g) and SHAPING (%0d) act only at MR = 2, not MR = %0d; set both to zero",
             DAC_MISMATCH, SHAPING, MR);
    clear();
    BIT = 1'b0;
    CYCLE_A = 1'b1;
  end

  // comparator and integrator 2 sampling at the rising edge
  // The synchroniser's first stage takes the first rising edge with PD low (edge 0). Edges 0 to
  // WAKE_CYCLES - 1 are the wake, with CYCLE_A toggling and every state at zero. Edge WAKE_CYCLES
  // (16 fast cycles, 250 us after edge 0) opens the first cycle A, where RST has just fallen and
  // the comparator takes y[0] from the zero state.
  always @(posedge CLK or posedge PD) begin
    if (PD) begin
      clear();
      BIT <= 1'b0;
      CYCLE_A <= 1'b1;
      // an update still pending from an edge just before PD must not outlast the reset
      BIT <= #(BIT_DELAY) 1'b0;
      CYCLE_A <= #(BIT_DELAY) 1'b1;
    end
    else if (wake_edges < WAKE_CYCLES) begin
      CYCLE_A <= #(BIT_DELAY) (wake_edges % MR == 0);
      wake_edges = wake_edges + 1;
    end
    else begin
      slot = running ? (slot + 1) % MR : 0;
      running = 1'b1;
      CYCLE_A <= #(BIT_DELAY) (slot == 0);
      decisions[slot] = (u2 - COMPARATOR_OFFSET / VREF >= 0.0) ? 1 : -1;
      BIT <= #(BIT_DELAY) (decisions[slot] > 0);
      if (MR == 2 && slot == 0)
        first_on_a = (SHAPING == 0) || !SHAPING_CAP_MASK[2 * toggle_b + (decisions[0] > 0)];
      v1_sample = u1;
      if (INT2_SIGMA > 0.0)
        v1_sample = v1_sample + INT2_SIGMA / VREF * $dist_normal(int2_seed, 0, GAUSS_STEPS) / GAUSS_STEPS;
    end
  end

  // integrations at the falling edge
  always @(negedge CLK) begin
    if (!PD && running) begin
      step = LEAK2 * u2 + GAIN2 * (A2 * v1_sample - B2 * decisions[slot]);
      u2 = clip(u2 + settle(step, OTA2_TAU, OTA2_SLEW / VREF), OTA2_SWING);

      if (slot == MR - 1) begin
        x = VIN / VREF;
        if (WHITE_SIGMA > 0.0) x = x + WHITE_SIGMA * $dist_normal(white_seed, 0, GAUSS_STEPS) / GAUSS_STEPS;
        if (FLICKER_LEVEL > 0.0)
          for (k = 0; k < FLICKER_POLES; k = k + 1) begin
            flicker_state[k] = flicker_pole[k] * flicker_state[k]
                               + flicker_gain[k] * $dist_normal(flicker_seed, 0, GAUSS_STEPS) / GAUSS_STEPS;
            x = x + flicker_state[k];
          end

        // DAC charge of the slow cycle
        if (MR == 2) begin
          if (first_on_a) dac = (CAP_A * decisions[0] + CAP_B * decisions[1]) / CS1;
          else dac = (CAP_A * decisions[1] + CAP_B * decisions[0]) / CS1;
          toggle_b = SHAPING_NEXT_MASK[4 * toggle_b + 2 * (decisions[0] > 0) + (decisions[1] > 0)];
        end
        else begin
          dac = 0.0;
          for (k = 0; k < MR; k = k + 1) dac = dac + CDAC * decisions[k];
          dac = dac / CS1;
        end

        step = LEAK1 * u1 + GAIN1 * (A1 * (x - dac));
        u1 = clip(u1 + settle(step, OTA1_TAU, OTA1_SLEW / VREF), OTA1_SWING);
      end

      V1 = u1 * VREF;
      V2 = u2 * VREF;
    end
  end

endmodule
