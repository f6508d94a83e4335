// sadc_logic: SAR and test-mode sequencer of the sadc converter (sky130_fd_sc_hd, one clock).
//
// Frame timing at CLK = 16 MHz (62.5 ns a cycle); cycle k of a slot starts at rising edge k.
//   cycles 0-3   sample high from the rising edge of cycle 0 to the falling edge of cycle 3
//                (219 ns track, then 31 ns to the first strobe); slot 0 only.
//   cycles 4-13  ten comparisons; cmp_clk = clk gated to these cycles (latch + AND clock gate).
//                cmp is captured at the falling edge of each; the decision of cycle 4+j (j < 9)
//                sets en[8-j] = 1 and b[8-j] = d[9-j] at that same edge; cycle 13 gives d0 only.
//   cycle 14     dout = d[9:0], valid high for the cycle, tag set; en cleared at its falling
//                edge, so the plates are back at VCM 94 ns before the next slot's cycle 0.
//   cycle 15     idle.
// A normal frame is one slot (tag 00). A test frame (test high at the frame's start) is three:
//   slot 0 samples and converts D0 (tag 01), slot 1 converts D+ with cal_pos (tag 10), slot 2
//   converts D- with cal_neg (tag 11). cal_en is high from the start of slot 0 to the start of
//   cycle 15 of slot 2; cal_pos / cal_neg from the rising edge of cycle 0 to that of cycle 14.
// run low lets the frame finish, then the logic idles (no sample, no cmp_clk, en all 0).
//
// b[i] is written only at the edge that sets en[i] (and by reset), so it is steady while
// en[i] = 1 and the plate drivers never see a decision change under an enabled plate.
//
// Reset: rst_n is synchronous and active low. Its assertion takes effect at the next rising
// edge; its release passes a two-flop synchroniser, so that an asynchronous release reaches
// every flop at one edge.

module sadc_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       test,
    input  logic       cmp,      // comparator decision, 1 = P above N, held through reset
    output logic       sample,   // top-plate sampling switches on
    output logic       cmp_clk,  // comparator strobe (evaluates while high)
    output logic [8:0] en,       // plate pair i off VCM
    output logic [8:0] b,        // decision for plate pair i
    output logic       cal_en,   // Ccal joined to the top plates (test frame)
    output logic       cal_pos,  // Ccal plates at +delta (slot 1)
    output logic       cal_neg,  // Ccal plates at -delta (slot 2)
    output logic [9:0] dout,     // offset binary, 1023 at +full scale
    output logic       valid,
    output logic [1:0] tag       // 00 normal, 01 D0, 10 D+, 11 D-
);

  // ---- reset: assert at once (synchronously), release through two flops
  logic rst_s1, rst_s2, rst;
  always_ff @(posedge clk) begin
    rst_s1 <= rst_n;
    rst_s2 <= rst_s1 & rst_n;
  end
  assign rst = ~(rst_n & rst_s2);

  // ---- frame state (rising edge)
  logic       busy;        // inside a frame
  logic       tmode;       // this frame is a test frame
  logic [1:0] slot;        // 0..2 in a test frame, 0 in a normal frame
  logic [3:0] cyc;         // cycle within the slot

  logic       last_cycle;  // the frame's last cycle
  logic       start;       // a frame starts at the next rising edge
  logic       busy_n, tmode_n;
  logic [1:0] slot_n;
  logic [3:0] cyc_n;

  always_comb begin
    last_cycle = busy && cyc == 4'd15 && (!tmode || slot == 2'd2);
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

  logic s_pos;  // sampling slot, cycles 0-3 (rising-edge part of sample)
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

  // ---- sample: rises with s_pos at the rising edge of cycle 0, falls with s_end at the
  // falling edge of cycle 3. The two never move together, so the AND cannot glitch.
  logic s_end;
  always_ff @(negedge clk) begin
    if (rst) s_end <= 1'b0;
    else     s_end <= s_pos && cyc == 4'd3;
  end
  assign sample = s_pos & ~s_end;

  // ---- comparator clock gate: latch transparent while clk is low, then AND (the form of
  // sky130_fd_sc_hd__dlclkp). The enable for strobe cycle k is decoded during cycle k-1.
  logic cg_en, cg_q;
  assign cg_en = busy && cyc >= 4'd3 && cyc <= 4'd12;
  always_latch begin
    if (!clk) cg_q = cg_en;
  end
  assign cmp_clk = clk & cg_q;

  // ---- successive approximation (falling edge)
  logic [9:0] d;           // decisions d9..d0 of the current slot
  logic       cmp_cycle;   // this cycle is a comparison (4..13)
  logic [3:0] bit_n;       // 13 - cyc: the decision captured now is d[bit_n]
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
      en <= '0;                    // plates back to VCM; b is left as it is
    end
  end

  // ---- result (rising edge of cycle 14); dout and tag hold until the next valid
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
