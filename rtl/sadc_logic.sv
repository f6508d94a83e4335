// ==== sadc_logic.sv ==============================================================================
// SAR and test-mode sequencer of the converter
// =================================================================================================

module sadc_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       test,
    input  logic       cmp,      // 1: TOPP above TOPN, held through reset
    output logic       sample,
    output logic       cmp_clk,
    output logic [8:0] en,       // plate pair i off VCM
    output logic [8:0] b,        // decision of plate pair i
    output logic       cal_en,
    output logic       cal_pos,
    output logic       cal_neg,
    output logic [9:0] dout,     // offset binary
    output logic       valid,
    output logic [1:0] tag       // 00 normal, 01 D0, 10 D+, 11 D-
);

  // ---- reset ------------------------------------------------------------------------------------
  // Assertion acts at the next rising edge. Release passes two flops, so that an asynchronous
  // release reaches every flop at one edge.
  logic rst_s1, rst_s2, rst;
  always_ff @(posedge clk) begin
    rst_s1 <= rst_n;
    rst_s2 <= rst_s1 & rst_n;
  end
  assign rst = ~(rst_n & rst_s2);

  // ---- frame state (rising edge) ----------------------------------------------------------------
  logic       busy;
  logic       tmode;       // this frame is a test frame
  logic [1:0] slot;        // 0..2 in a test frame
  logic [3:0] cyc;         // cycle within the slot

  logic       last_cycle;
  logic       start;       // a frame starts at the next rising edge
  logic       busy_n, tmode_n;
  logic [1:0] slot_n;
  logic [3:0] cyc_n;

  always_comb begin
    last_cycle = busy && cyc == 4'd15 && (!tmode || slot == 2'd2);
    // run is read only when idle and in a frame's last cycle: a started frame always finishes
    start      = run && (!busy || last_cycle);
    busy_n     = busy;
    tmode_n    = tmode;
    slot_n     = slot;
    cyc_n      = cyc + 4'd1;
    if (start) begin
      busy_n  = 1'b1;
      tmode_n = test;              // test is read at a frame's start only
      slot_n  = 2'd0;
      cyc_n   = 4'd0;
    end else if (!busy || last_cycle) begin
      busy_n  = 1'b0;
      tmode_n = 1'b0;
      slot_n  = 2'd0;
      cyc_n   = 4'd0;
    end else if (cyc == 4'd15) begin
      slot_n  = slot + 2'd1;
    end
  end

  logic s_pos;  // cycles 0-3 of slot 0, the rising-edge half of sample
  always_ff @(posedge clk) begin
    if (rst) begin
      busy    <= 1'b0;
      tmode   <= 1'b0;
      slot    <= 2'd0;
      cyc     <= 4'd0;
      s_pos   <= 1'b0;
      cal_en  <= 1'b0;
      cal_pos <= 1'b0;
      cal_neg <= 1'b0;
    end else begin
      busy    <= busy_n;
      tmode   <= tmode_n;
      slot    <= slot_n;
      cyc     <= cyc_n;
      s_pos   <= busy_n && slot_n == 2'd0 && cyc_n <= 4'd3;
      cal_en  <= busy_n && tmode_n && !(slot_n == 2'd2 && cyc_n == 4'd15);
      cal_pos <= busy_n && tmode_n && slot_n == 2'd1 && cyc_n <= 4'd13;
      cal_neg <= busy_n && tmode_n && slot_n == 2'd2 && cyc_n <= 4'd13;
    end
  end

  // ---- sample -----------------------------------------------------------------------------------
  // sample rises with s_pos at the rising edge of cycle 0 and falls with s_end at the falling edge
  // of cycle 3. The two never move together, so the AND cannot glitch.
  logic s_end;
  always_ff @(negedge clk) begin
    if (rst) s_end <= 1'b0;
    else     s_end <= s_pos && cyc == 4'd3;
  end
  assign sample = s_pos & ~s_end;

  // ---- comparator clock gate --------------------------------------------------------------------
  // A latch transparent while clk is low, then an AND (the form of sky130_fd_sc_hd__dlclkp). The
  // enable of strobe cycle k is decoded during cycle k-1.
  logic cg_en, cg_q;
  assign cg_en = busy && cyc >= 4'd3 && cyc <= 4'd12;
  always_latch begin
    if (!clk) cg_q = cg_en;
  end
  assign cmp_clk = clk & cg_q;

  // ---- successive approximation (falling edge) --------------------------------------------------
  // The decision of cycle 4+j sets en[8-j] and b[8-j] at the same edge. b is written only there,
  // so it is steady while its en is high.
  logic [9:0] d;
  logic       cmp_cycle;   // cycles 4..13
  logic [3:0] bit_n;       // the decision captured now is d[bit_n]
  assign cmp_cycle = busy && cyc >= 4'd4 && cyc <= 4'd13;
  assign bit_n     = 4'd13 - cyc;

  always_ff @(negedge clk) begin
    if (rst) begin
      d  <= '0;
      en <= '0;
      b  <= '0;
    end else if (cmp_cycle) begin
      d[bit_n] <= cmp;
      if (bit_n != 4'd0) begin     // d9..d1 move plate pair bit_n-1; d0 moves nothing
        en[bit_n - 4'd1] <= 1'b1;
        b[bit_n - 4'd1]  <= cmp;
      end
    end else if (cyc == 4'd14) begin
      en <= '0;                    // plates back to VCM before the next slot
    end
  end

  // ---- result (rising edge of cycle 14) ---------------------------------------------------------
  // dout and tag hold until the next valid
  always_ff @(posedge clk) begin
    if (rst) begin
      dout  <= '0;
      valid <= 1'b0;
      tag   <= 2'b00;
    end else begin
      valid <= busy && cyc == 4'd13;
      if (busy && cyc == 4'd13) begin
        dout <= d;
        tag  <= tmode ? slot + 2'd1 : 2'b00;
      end
    end
  end

endmodule
