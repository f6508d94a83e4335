// ==== sadc_logic_reset_tb.sv =====================================================================
// unknown outputs of sadc_logic after reset
// =================================================================================================

`timescale 1ns / 1ps

module sadc_logic_reset_tb;

  // ---- constants --------------------------------------------------------------------------------
  localparam real PERIOD       = 62.5;          // ns, 16 MHz
  localparam real DRIVE        = 0.2 * PERIOD;  // inputs move this long after a rising edge
  localparam real PROBE        = 0.45 * PERIOD; // outputs are read this long after either edge
  localparam int  RESET_CYCLES = 4;
  localparam int  IDLE_CYCLES  = 8;

  // ---- device -----------------------------------------------------------------------------------
  // every input at a known level from time 0
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       run   = 1'b0;
  logic       test  = 1'b0;
  logic       cmp   = 1'b0;

  wire        sample, cmp_clk, cal_en, cal_pos, cal_neg, valid;
  wire  [8:0] en, b;
  wire  [9:0] dout;
  wire  [1:0] tag;

  sadc_logic u_logic (
      .clk    (clk),
      .rst_n  (rst_n),
      .run    (run),
      .test   (test),
      .cmp    (cmp),
      .sample (sample),
      .cmp_clk(cmp_clk),
      .en     (en),
      .b      (b),
      .cal_en (cal_en),
      .cal_pos(cal_pos),
      .cal_neg(cal_neg),
      .dout   (dout),
      .valid  (valid),
      .tag    (tag)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // ---- comparator stand-in ----------------------------------------------------------------------
  // decisions from a 16-bit LFSR, 2 ns after each strobe
  logic [15:0] lfsr = 16'hace1;

  always @(posedge cmp_clk) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    cmp <= #2.0 lfsr[0];
  end

  // ---- unknown bits -----------------------------------------------------------------------------
  wire [35:0] outputs = {sample, cmp_clk, en, b, cal_en, cal_pos, cal_neg, dout, valid, tag};

  bit checking        = 0;
  int probes          = 0;
  int unknown_outputs = 0;

  always @(clk) begin
    #(PROBE);
    if (checking) begin
      probes++;
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs++;
    end
  end

  // ---- sequence ---------------------------------------------------------------------------------
  // Checks begin two cycles into reset and run to the end: idle, one normal frame, one test frame.
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #(DRIVE);
  endtask

  initial begin
    cycles(2);
    checking = 1;
    cycles(RESET_CYCLES - 2);
    rst_n = 1'b1;
    cycles(IDLE_CYCLES);

    run = 1'b1;
    cycles(1);
    run = 1'b0;
    cycles(16 + IDLE_CYCLES);

    run  = 1'b1;
    test = 1'b1;
    cycles(1);
    run  = 1'b0;
    test = 1'b0;
    cycles(48 + IDLE_CYCLES);

    if (probes == 0) $fatal(1, "reset test: no output was probed");
    $display("reset test: %0d output bits at each of %0d probes", $bits(outputs), probes);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
