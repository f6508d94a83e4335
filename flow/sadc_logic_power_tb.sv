// ==== sadc_logic_power_tb.sv =====================================================================
// routed logic in back-to-back normal frames with a comparator
// =================================================================================================

`timescale 1ns / 1ps

module sadc_logic_power_tb;

  // ---- settings ---------------------------------------------------------------------------------
  parameter real PERIOD_NS = 62.5;
  parameter real DECIDE_NS = 4.0;     // comparator decision after the strobe
  parameter int  FRAMES    = 64;
  parameter int  SEED      = 1;

  // ---- design -----------------------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       run = 1'b0;
  logic       test = 1'b0;
  logic       cmp = 1'b0;
  wire        sample, cmp_clk, cal_en, cal_pos, cal_neg, valid;
  wire  [8:0] en, b;
  wire  [9:0] dout;
  wire  [1:0] tag;

  sadc_logic dut (
    .clk(clk), .rst_n(rst_n), .run(run), .test(test), .cmp(cmp),
    .sample(sample), .cmp_clk(cmp_clk), .en(en), .b(b),
    .cal_en(cal_en), .cal_pos(cal_pos), .cal_neg(cal_neg),
    .dout(dout), .valid(valid), .tag(tag)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // ---- input and comparator ---------------------------------------------------------------------
  // The input is held in LSB at half-code values, so every decision has at least half an LSB.
  int   seed = SEED;
  logic tracking = 1'b0;
  real  vin_held = 0.0;
  int   code_held;
  logic decision;
  int   expected[$];

  always @(negedge sample) begin
    if (tracking) begin
      code_held = {$random(seed)} % 1024;
      vin_held  = code_held - 512 + 0.5;
      expected.push_back(code_held);
    end
  end

  // differential residue on the top plates, in LSB
  function automatic real residue(input logic [8:0] plate_en, input logic [8:0] plate_b);
    real r;
    r = vin_held;
    for (int i = 0; i < 9; i++)
      if (plate_en[i]) r = r - (plate_b[i] ? 1.0 : -1.0) * (1 << i);
    return r;
  endfunction

  always @(posedge cmp_clk) begin
    decision = residue(en, b) > 0.0;
    #(DECIDE_NS) cmp = decision;
  end

  // ---- checks -----------------------------------------------------------------------------------
  int frames = 0;
  int errors = 0;
  int want;

  always @(posedge clk) begin
    if (tracking && valid === 1'b1) begin
      want = expected.size() ? expected.pop_front() : -1;
      frames++;
      if (dout !== want[9:0] || tag !== 2'b00) begin
        errors++;
        if (errors <= 5)
          $display("frame %0d: dout %0d tag %b, expected %0d", frames, dout, tag, want);
      end
    end
  end

  // ---- sequence ---------------------------------------------------------------------------------
  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // the activity file spans the frames alone
    $dumpfile("sadc_logic.vcd");
    $dumpvars(0, dut);
    tracking = 1'b1;
    run      = 1'b1;
    wait (frames == FRAMES);
    @(negedge clk);
    $display("power bench: %0d frames, %0d errors, %0d ns of frames", frames, errors,
             FRAMES * 16 * PERIOD_NS);
    $finish;
  end

endmodule
