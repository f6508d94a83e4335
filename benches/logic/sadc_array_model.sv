// ==== sadc_array_model.sv ========================================================================
// behavioural array, Ccal and comparator around the logic
// =================================================================================================

`timescale 1ns / 1ps

module sadc_array_model (
    input  real        vin,        // VINP - VINN
    input  logic       sample,
    input  logic       cmp_clk,
    input  logic [8:0] en,
    input  logic [8:0] b,
    input  logic       cal_en,
    input  logic       cal_pos,
    input  logic       cal_neg,
    output logic       cmp = 1'b0  // the comparator's latch holds 0 from power-up
);

  // ---- constants --------------------------------------------------------------------------------
  localparam real VREF          = 1.2;     // V, differential step of a plate pair is VREF*w/Ctotal
  localparam real CCAL_UNITS    = 32.0;
  localparam real SIGMA_PPM     = 3000.0;  // 0.3 % a weight
  localparam real OFFSET_V      = 0.8e-3;  // comparator offset of the mismatched set, 0.34 LSB
  localparam real DECISION_NS   = 2.0;     // strobe to a settled cmp

  integer seed_array_mismatch = 7;         // fixed draw of the mismatched set

  // ---- weights ----------------------------------------------------------------------------------
  // Pair i holds 2^i units on each side; the dummy unit completes the 512 of the array.
  real weight [0:8];
  real dummy;
  real ccal;
  real offset;
  real draw   [0:10];                      // relative errors of pairs 0..8, dummy, Ccal

  initial begin
    for (int i = 0; i <= 10; i++)
      draw[i] = $dist_normal(seed_array_mismatch, 0, SIGMA_PPM) * 1.0e-6;
    use_ideal();
  end

  task automatic use_ideal();
    for (int i = 0; i <= 8; i++) weight[i] = 2.0 ** i;
    dummy  = 1.0;
    ccal   = CCAL_UNITS;
    offset = 0.0;
  endtask

  task automatic use_mismatched();
    for (int i = 0; i <= 8; i++) weight[i] = 2.0 ** i * (1.0 + draw[i]);
    dummy  = 1.0 + draw[9];
    ccal   = CCAL_UNITS * (1.0 + draw[10]);
    offset = OFFSET_V;
  endtask

  // ---- charge balance ---------------------------------------------------------------------------
  // Capacitance on each top plate: the array, and Ccal while it is joined
  function automatic real total(input logic joined);
    real sum;
    sum = dummy + (joined ? ccal : 0.0);
    for (int i = 0; i <= 8; i++) sum += weight[i];
    return sum;
  endfunction

  // Differential top voltage from the charge held at sampling. Merged capacitor switching: b = 1
  // puts the P bottom plate on VSS and the N one on VREF, b = 0 the reverse; CAL_POS raises TOPP.
  function automatic real residue(input real charge, input logic [8:0] en_v, input logic [8:0] b_v,
                                  input logic joined, input logic pos, input logic neg);
    real moved;
    moved = 0.0;
    for (int i = 0; i <= 8; i++)
      if (en_v[i]) moved += b_v[i] ? -weight[i] : weight[i];
    if (joined) moved += (pos ? ccal : 0.0) - (neg ? ccal : 0.0);
    return (charge + VREF * moved) / total(joined);
  endfunction

  function automatic logic decide(input real charge, input logic [8:0] en_v, input logic [8:0] b_v,
                                  input logic joined, input logic pos, input logic neg);
    return residue(charge, en_v, b_v, joined, pos, neg) + offset > 0.0;
  endfunction

  // ---- sampler ----------------------------------------------------------------------------------
  real charge = 0.0;

  always @(negedge sample) charge = vin * total(cal_en);

  // ---- comparator -------------------------------------------------------------------------------
  // evaluates at the strobe's rising edge and holds its decision until the next strobe
  logic decision;

  always @(posedge cmp_clk) begin
    if (sample) decision = vin + offset > 0.0;
    else        decision = decide(charge, en, b, cal_en, cal_pos, cal_neg);
    cmp <= #(DECISION_NS) decision;
  end

endmodule
