// ==== sadc_logic_tb.sv ===========================================================================
// self-checking bench of sadc_logic around the array model
// =================================================================================================

`timescale 1ns / 1ps

module sadc_logic_tb;

  // ---- constants --------------------------------------------------------------------------------
  localparam real PERIOD     = 62.5;          // ns, 16 MHz
  localparam real LSB        = 2.4 / 1024.0;  // V differential
  localparam real DRIVE      = 0.2 * PERIOD;  // inputs move this long after a rising edge
  localparam real PROBE      = 0.3 * PERIOD;  // outputs are read this long after either edge
  localparam real TIME_TOL   = 0.001;         // ns
  localparam int  MAX_CYCLES = 5000;          // the sequence takes 3284

  // ---- checks -----------------------------------------------------------------------------------
  typedef enum int {
    CODE_NORMAL, CODE_CLOSED_FORM, OVER_RANGE, CODE_D0, CODE_DPLUS, CODE_DMINUS, TAG, VALID_DUE,
    FRAME_SEQUENCE, VALID_ONCE, DOUT_STEADY, B_STEADY, EN_CLEAR, SAMPLE_WINDOW, SAMPLE_EDGES,
    CMP_CLK_COUNT, CMP_CLK_GLITCH, CAL_SEQUENCE, CAL_IDLE, IDLE_QUIET, RUN_SINGLE, RUN_HELD,
    RUN_DROPPED, TEST_CHANGE, RESET_OUTPUTS, RESET_RECOVERY, SEQUENCE_COMPLETE, CHECK_KINDS
  } check_t;

  string check_name [CHECK_KINDS];
  int    check_fails[CHECK_KINDS];
  int    check_runs [CHECK_KINDS];
  int    checks   = 0;
  int    failures = 0;
  bit    reported = 0;

  initial begin
    check_name[CODE_NORMAL]       = "code_normal";
    check_name[CODE_CLOSED_FORM]  = "code_closed_form";
    check_name[OVER_RANGE]        = "over_range";
    check_name[CODE_D0]           = "code_d0";
    check_name[CODE_DPLUS]        = "code_dplus";
    check_name[CODE_DMINUS]       = "code_dminus";
    check_name[TAG]               = "tag";
    check_name[VALID_DUE]         = "valid_due";
    check_name[FRAME_SEQUENCE]    = "frame_sequence";
    check_name[VALID_ONCE]        = "valid_once";
    check_name[DOUT_STEADY]       = "dout_steady";
    check_name[B_STEADY]          = "b_steady";
    check_name[EN_CLEAR]          = "en_clear";
    check_name[SAMPLE_WINDOW]     = "sample_window";
    check_name[SAMPLE_EDGES]      = "sample_edges";
    check_name[CMP_CLK_COUNT]     = "cmp_clk_count";
    check_name[CMP_CLK_GLITCH]    = "cmp_clk_glitch";
    check_name[CAL_SEQUENCE]      = "cal_sequence";
    check_name[CAL_IDLE]          = "cal_idle";
    check_name[IDLE_QUIET]        = "idle_quiet";
    check_name[RUN_SINGLE]        = "run_single";
    check_name[RUN_HELD]          = "run_held";
    check_name[RUN_DROPPED]       = "run_dropped";
    check_name[TEST_CHANGE]       = "test_change";
    check_name[RESET_OUTPUTS]     = "reset_outputs";
    check_name[RESET_RECOVERY]    = "reset_recovery";
    check_name[SEQUENCE_COMPLETE] = "sequence_complete";
  end

  // A check passes only on a 1: an X or Z result fails it. The first five failures of each kind
  // are printed with their time.
  function automatic void check(input check_t kind, input logic ok, input string detail);
    checks++;
    check_runs[kind]++;
    if (ok !== 1'b1) begin
      failures++;
      check_fails[kind]++;
      if (check_fails[kind] <= 5)
        $display("FAIL %s at %0.3f ns: %s", check_name[kind], $realtime, detail);
    end
  endfunction

  task automatic report(input bit completed);
    if (!reported) begin
      reported = 1;
      check(SEQUENCE_COMPLETE, completed, "the sequence did not reach its end");
      for (int k = 0; k < CHECK_KINDS; k++)
        if (check_fails[k] != 0)
          $display("failed check %s: %0d of %0d", check_name[k], check_fails[k], check_runs[k]);
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
      $finish;
    end
  endtask

  // ---- clock ------------------------------------------------------------------------------------
  // The edge time is set before clk moves, so a monitor woken by an output edge in the same time
  // step already sees it.
  logic    clk = 1'b0;
  realtime clk_edge_t = 0.0;
  realtime clk_rise_t = 0.0;

  always begin
    #(PERIOD / 2.0);
    clk_edge_t = $realtime;
    if (!clk) clk_rise_t = $realtime;
    clk = ~clk;
  end

  // ---- device and array -------------------------------------------------------------------------
  logic       rst_n = 1'b0;
  logic       run   = 1'b0;
  logic       test  = 1'b0;
  real        vin   = 0.0;

  wire        cmp, sample, cmp_clk, cal_en, cal_pos, cal_neg, valid;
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

  sadc_array_model u_array (
      .vin    (vin),
      .sample (sample),
      .cmp_clk(cmp_clk),
      .en     (en),
      .b      (b),
      .cal_en (cal_en),
      .cal_pos(cal_pos),
      .cal_neg(cal_neg),
      .cmp    (cmp)
  );

  // ---- reference SAR ----------------------------------------------------------------------------
  // The same array and comparator, decided bit by bit from the frame's input
  function automatic logic [9:0] reference_code(input real v, input int cal_dir,
                                                input logic joined);
    real        charge;
    logic [8:0] en_r, b_r;
    logic [9:0] code;
    logic       d;
    charge = v * u_array.total(joined);
    en_r   = '0;
    b_r    = '0;
    code   = '0;
    for (int k = 9; k >= 0; k--) begin
      d       = u_array.decide(charge, en_r, b_r, joined, cal_dir > 0, cal_dir < 0);
      code[k] = d;
      if (k > 0) begin
        en_r[k-1] = 1'b1;
        b_r[k-1]  = d;
      end
    end
    return code;
  endfunction

  // ideal transfer: code k for inputs in ((k - 512) LSB, (k - 511) LSB]
  function automatic int ideal_code(input real v);
    int k;
    k = $rtoi($floor(v / LSB)) + 512;
    if (k < 0)    k = 0;
    if (k > 1023) k = 1023;
    return k;
  endfunction

  bit ideal_set = 1'b1;

  // ---- reference frame sequencer ----------------------------------------------------------------
  // RUN and TEST are read at the edge that ends an idle cycle or a frame's last cycle
  bit      ref_busy  = 0;
  bit      ref_tmode = 0;
  int      ref_slot  = 0;
  int      ref_cyc   = 0;
  bit      ref_abort = 0;         // reset ended a frame at the last edge
  bit      ref_reset = 0;         // RST_N was low at the last edge
  realtime ref_edge0_t = 0.0;     // edge 0 of the current frame
  real     ref_vin   = 0.0;       // input at the frame's sampling edge

  function automatic bit ref_last();
    return ref_busy && ref_cyc == 15 && (!ref_tmode || ref_slot == 2);
  endfunction

  always @(posedge clk) begin
    ref_reset = !rst_n;
    ref_abort = !rst_n && ref_busy;
    if (!rst_n) begin
      ref_busy = 0;
    end else if (!ref_busy || ref_last()) begin
      ref_busy    = run;
      ref_tmode   = test;
      ref_slot    = 0;
      ref_cyc     = 0;
      ref_edge0_t = clk_rise_t;
    end else begin
      ref_cyc++;
      if (ref_cyc == 16) begin
        ref_cyc = 0;
        ref_slot++;
      end
    end
  end

  always @(negedge clk)
    if (ref_busy && ref_slot == 0 && ref_cyc == 3) ref_vin = vin;

  // ---- output event monitors --------------------------------------------------------------------
  bit      probing       = 0;                                     // set once reset has acted
  int      n_sample_rise = 0, n_valid_rise = 0, n_cmp_rise = 0;   // since the start of the run
  int      win_sample    = 0, win_valid    = 0, win_cmp    = 0;   // in the reference frame
  realtime sample_rise_t = -1.0, sample_fall_t = -1.0;
  realtime valid_rise_t  = -1.0;
  realtime out_change_t  = -1.0;
  realtime b_change_t [9];
  realtime en_rise_t  [9];
  realtime en_fall_t  [9];
  logic [8:0] b_seen = '0, en_seen = '0;

  initial
    for (int i = 0; i < 9; i++) begin
      b_change_t[i] = -1.0;
      en_rise_t[i]  = -1.0;
      en_fall_t[i]  = -1.0;
    end

  always @(posedge sample) begin
    n_sample_rise++;
    win_sample++;
    sample_rise_t = $realtime;
    if (probing)
      check(SAMPLE_EDGES, clk === 1'b1 && $realtime == clk_edge_t, "SMP rose off a rising CLK edge");
  end

  always @(negedge sample) begin
    sample_fall_t = $realtime;
    if (probing)
      check(SAMPLE_EDGES, clk === 1'b0 && $realtime == clk_edge_t, "SMP fell off a falling CLK edge");
  end

  // cmp_clk may move only with CLK: up at its rising edge, down at its falling edge
  always @(cmp_clk) begin
    if (cmp_clk === 1'b1) begin
      n_cmp_rise++;
      win_cmp++;
    end
    if (probing)
      check(CMP_CLK_GLITCH, $realtime == clk_edge_t && cmp_clk === clk,
            $sformatf("CMPCLK moved to %b while CLK was %b", cmp_clk, clk));
  end

  always @(posedge valid) begin
    n_valid_rise++;
    win_valid++;
    valid_rise_t = $realtime;
  end

  always @(dout or tag) out_change_t = $realtime;

  always @(b) begin
    for (int i = 0; i < 9; i++)
      if (b[i] !== b_seen[i]) b_change_t[i] = $realtime;
    b_seen = b;
  end

  always @(en) begin
    for (int i = 0; i < 9; i++) begin
      if (en[i] === 1'b1 && en_seen[i] !== 1'b1) en_rise_t[i] = $realtime;
      if (en[i] !== 1'b1 && en_seen[i] === 1'b1) en_fall_t[i] = $realtime;
    end
    en_seen = en;
  end

  // ---- per half-cycle checks --------------------------------------------------------------------
  // RST_N falling inside a cycle acts at the next rising edge; outputs are not judged in between.
  // The clock gate's latch is not reset, so the strobe enabled before that edge still follows it.
  realtime last_probe_t     = 0.0;
  realtime last_low_probe_t = 0.0;
  bit      reset_window     = 0;    // RST_N low, until the phase after the edge that acts on it
  logic [1:0] tags_seen[$];         // TAG beside each VALID

  always @(negedge rst_n) reset_window = 1;
  always @(negedge clk) if (ref_reset) reset_window = 0;

  // b[i] may move together with en[i] rising, or while en[i] is low
  task automatic check_b_steady();
    logic ok;
    ok = 1'b1;
    for (int i = 0; i < 9; i++)
      if (b_change_t[i] > last_probe_t && b_change_t[i] > en_rise_t[i]
          && (en[i] === 1'b1 || en_fall_t[i] > b_change_t[i]))
        ok = 1'b0;
    check(B_STEADY, ok, $sformatf("b %b moved while its en was high (en %b)", b, en));
  endtask

  task automatic check_cal();
    if (!ref_busy || !ref_tmode) begin
      check(CAL_IDLE, {cal_en, cal_pos, cal_neg} === 3'b000,
            $sformatf("CAL_EN, CAL_POS, CAL_NEG %b%b%b outside a test frame", cal_en, cal_pos,
                      cal_neg));
    end else begin
      // Ccal stays joined from sampling to the last strobe, and its plates hold through each strobe
      if (!(ref_slot == 2 && ref_cyc == 15))
        check(CAL_SEQUENCE, cal_en === 1'b1,
              $sformatf("CAL_EN low in slot %0d cycle %0d", ref_slot, ref_cyc));
      if (ref_cyc >= 4 && ref_cyc <= 13)
        check(CAL_SEQUENCE, cal_pos === (ref_slot == 1) && cal_neg === (ref_slot == 2),
              $sformatf("CAL_POS, CAL_NEG %b%b in slot %0d cycle %0d", cal_pos, cal_neg,
                        ref_slot, ref_cyc));
      else
        check(CAL_SEQUENCE, !(cal_pos === 1'b1 && cal_neg === 1'b1),
              "CAL_POS and CAL_NEG high together");
    end
  endtask

  task automatic check_code();
    int         cal_dir;
    logic [9:0] expected;
    logic [1:0] expected_tag;
    check_t     kind;
    cal_dir      = !ref_tmode ? 0 : ref_slot == 1 ? 1 : ref_slot == 2 ? -1 : 0;
    expected     = reference_code(ref_vin, cal_dir, ref_tmode);
    expected_tag = ref_tmode ? 2'(ref_slot + 1) : 2'b00;
    kind         = !ref_tmode ? CODE_NORMAL : ref_slot == 0 ? CODE_D0
                 : ref_slot == 1 ? CODE_DPLUS : CODE_DMINUS;
    check(kind, dout === expected,
          $sformatf("DOUT %0d, expected %0d, input %0.6f V", dout, expected, ref_vin));
    check(TAG, tag === expected_tag, $sformatf("TAG %b, expected %b", tag, expected_tag));
    if (!ref_tmode && ideal_set)
      check(CODE_CLOSED_FORM, dout === 10'(ideal_code(ref_vin)),
            $sformatf("DOUT %0d, ideal %0d, input %0.6f V", dout, ideal_code(ref_vin), ref_vin));
    if (!ref_tmode && (ref_vin > 1.2 || ref_vin < -1.2))
      check(OVER_RANGE, dout === (ref_vin > 0.0 ? 10'd1023 : 10'd0),
            $sformatf("DOUT %0d for an input of %0.3f V", dout, ref_vin));
  endtask

  task automatic probe(input bit high_phase);
    logic exp_sample, exp_valid, exp_cmp_clk, en_zero_due;
    exp_sample  = ref_busy && ref_slot == 0 && (high_phase ? ref_cyc <= 3 : ref_cyc <= 2);
    exp_valid   = ref_busy && ref_cyc == 14;
    exp_cmp_clk = high_phase && ref_busy && ref_cyc >= 4 && ref_cyc <= 13;
    en_zero_due = !ref_busy || ref_cyc == 15 || ref_cyc <= 3 || (high_phase && ref_cyc == 4);

    check(FRAME_SEQUENCE, sample === exp_sample && valid === exp_valid
                          && cmp_clk === exp_cmp_clk,
          $sformatf("SMP VALID CMPCLK %b%b%b, expected %b%b%b (slot %0d cycle %0d)",
                    sample, valid, cmp_clk, exp_sample, exp_valid, exp_cmp_clk,
                    ref_slot, ref_cyc));
    if (en_zero_due)
      check(EN_CLEAR, en === 9'd0,
            $sformatf("en %b before the MSB strobe (slot %0d cycle %0d)", en, ref_slot, ref_cyc));
    check_b_steady();
    check_cal();

    // conversion result
    if (high_phase && ref_busy && ref_cyc == 14) begin
      check(VALID_DUE, valid === 1'b1 && valid_rise_t == clk_rise_t,
            "no VALID where one is due");
      if (valid === 1'b1) begin
        check_code();
        tags_seen.push_back(tag);
      end
    end

    // DOUT and TAG move only at the edge that raises VALID, or with reset
    if (!high_phase && out_change_t > last_low_probe_t && !ref_reset)
      check(DOUT_STEADY, out_change_t == clk_rise_t && valid === 1'b1 && valid_rise_t == clk_rise_t,
            $sformatf("DOUT or TAG moved at %0.3f ns without VALID rising", out_change_t));

    // sample window, 3.5 cycles from edge 0
    if (!high_phase && ref_busy && ref_slot == 0 && ref_cyc == 3)
      check(SAMPLE_WINDOW, sample_rise_t == ref_edge0_t
                           && sample_fall_t - ref_edge0_t > 3.5 * PERIOD - TIME_TOL
                           && sample_fall_t - ref_edge0_t < 3.5 * PERIOD + TIME_TOL,
            $sformatf("SMP from %0.3f to %0.3f ns, edge 0 at %0.3f ns", sample_rise_t,
                      sample_fall_t, ref_edge0_t));

    // pulse counts of a whole frame, or of idle time; a frame cut by reset is dropped
    if (!high_phase) begin
      if (ref_last() && !ref_abort) begin
        check(CMP_CLK_COUNT, win_cmp == (ref_tmode ? 30 : 10),
              $sformatf("%0d CMPCLK pulses in a %s frame", win_cmp, ref_tmode ? "test" : "normal"));
        check(VALID_ONCE, win_valid == (ref_tmode ? 3 : 1),
              $sformatf("%0d VALID pulses in a %s frame", win_valid, ref_tmode ? "test" : "normal"));
        check(SAMPLE_WINDOW, win_sample == 1, $sformatf("%0d SMP pulses in a frame", win_sample));
      end else if (!ref_busy && !ref_abort) begin
        check(IDLE_QUIET, win_cmp == 0 && win_valid == 0 && win_sample == 0,
              $sformatf("%0d CMPCLK, %0d VALID, %0d SMP pulses while idle", win_cmp, win_valid,
                        win_sample));
      end
      if (!ref_busy || ref_last()) begin
        win_cmp    = 0;
        win_valid  = 0;
        win_sample = 0;
      end
    end
    last_probe_t = $realtime;
    if (!high_phase) last_low_probe_t = $realtime;
  endtask

  always @(posedge clk) begin
    #(PROBE);
    if (probing && !reset_window) probe(1'b1);
  end

  always @(negedge clk) begin
    #(PROBE);
    if (probing && !reset_window) probe(1'b0);
  end

  // ---- stimulus helpers -------------------------------------------------------------------------
  // cycles(n) waits for the n-th rising edge from now and the drive point after it
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #(DRIVE);
  endtask

  // Frames back to back, RUN held high. The next input is applied in cycle 4, after sampling, and
  // RUN falls there in the last frame.
  task automatic frames(input real inputs[], input bit test_frame);
    vin  = inputs[0];
    test = test_frame;
    run  = 1'b1;
    cycles(1);
    for (int k = 0; k < inputs.size(); k++) begin
      cycles(4);
      if (k + 1 < inputs.size()) vin = inputs[k+1];
      else run = 1'b0;
      cycles(test_frame ? 44 : 12);
    end
    test = 1'b0;
    cycles(4);
  endtask

  // inputs spread over the range and past both ends, off the code grid
  task automatic sweep_inputs(output real inputs[]);
    inputs = new[72];
    for (int k = 0; k < 64; k++)
      inputs[k] = -1.27 + 2.54 * (k + 0.5) / 64.0 + 0.37 * LSB;
    inputs[64] = 1.6;
    inputs[65] = -1.6;
    inputs[66] = 0.4 * LSB;
    inputs[67] = -0.4 * LSB;
    inputs[68] = 1.2 - 0.5 * LSB;
    inputs[69] = -1.2 + 0.5 * LSB;
    inputs[70] = 1.25;
    inputs[71] = -1.25;
  endtask

  task automatic test_inputs(output real inputs[]);
    inputs = new[6];
    inputs[0] = 0.13 * LSB;
    inputs[1] = 3.61 * LSB;
    inputs[2] = -17.29 * LSB;
    inputs[3] = 40.55 * LSB;
    inputs[4] = -95.8 * LSB;
    inputs[5] = 230.4 * LSB;
  endtask

  // all outputs at their reset values
  function automatic logic outputs_reset();
    return {sample, cmp_clk, en, b, cal_en, cal_pos, cal_neg, dout, valid, tag} === '0;
  endfunction

  // ---- scenarios --------------------------------------------------------------------------------
  task automatic run_single();
    int      s0, v0, c0;
    realtime edge_t;
    s0 = n_sample_rise; v0 = n_valid_rise; c0 = n_cmp_rise;
    vin = 101.3 * LSB;
    run = 1'b1;
    @(posedge clk);
    edge_t = clk_rise_t;
    #(DRIVE);
    run = 1'b0;
    cycles(40);
    check(RUN_SINGLE, n_sample_rise - s0 == 1 && n_valid_rise - v0 == 1 && n_cmp_rise - c0 == 10,
          $sformatf("one RUN pulse gave %0d SMP, %0d VALID, %0d CMPCLK pulses",
                    n_sample_rise - s0, n_valid_rise - v0, n_cmp_rise - c0));
    check(RUN_SINGLE, sample_rise_t == edge_t && valid_rise_t == edge_t + 14 * PERIOD,
          "the frame did not start at the edge that read RUN");
  endtask

  // four frames with RUN held high, dropped in cycle 6 of the fourth
  task automatic run_held_and_dropped();
    int      s0, v0, c0;
    realtime starts[$];
    bit      spaced;
    s0 = n_sample_rise; v0 = n_valid_rise; c0 = n_cmp_rise;
    vin = -211.7 * LSB;
    run = 1'b1;
    for (int k = 0; k < 4; k++) begin
      @(posedge sample);
      starts.push_back($realtime);
      if (k == 3) begin
        cycles(6);
        run = 1'b0;
      end
    end
    cycles(40);
    spaced = 1;
    for (int k = 1; k < 4; k++)
      if (starts[k] - starts[k-1] != 16 * PERIOD) spaced = 0;
    check(RUN_HELD, spaced, "frames with RUN held high were not 16 cycles apart");
    check(RUN_DROPPED, n_sample_rise - s0 == 4 && n_valid_rise - v0 == 4 && n_cmp_rise - c0 == 40,
          $sformatf("RUN dropped in the fourth frame gave %0d SMP, %0d VALID, %0d CMPCLK pulses",
                    n_sample_rise - s0, n_valid_rise - v0, n_cmp_rise - c0));
  endtask

  // TEST rises in a normal frame and falls in the test frame that follows
  task automatic test_change();
    int      c0;
    realtime starts[$];
    c0 = n_cmp_rise;
    tags_seen.delete();
    vin  = 12.2 * LSB;
    test = 1'b0;
    run  = 1'b1;
    @(posedge sample);
    starts.push_back($realtime);
    cycles(7);
    test = 1'b1;
    @(posedge sample);
    starts.push_back($realtime);
    cycles(21);
    test = 1'b0;
    @(posedge sample);
    starts.push_back($realtime);
    cycles(5);
    run = 1'b0;
    cycles(30);
    check(TEST_CHANGE, tags_seen.size() == 5 && tags_seen[0] == 2'b00 && tags_seen[1] == 2'b01
                       && tags_seen[2] == 2'b10 && tags_seen[3] == 2'b11 && tags_seen[4] == 2'b00,
          $sformatf("%0d conversions where a normal, a test and a normal frame give 5",
                    tags_seen.size()));
    check(TEST_CHANGE, starts[1] - starts[0] == 16 * PERIOD && starts[2] - starts[1] == 48 * PERIOD,
          "TEST changing inside a frame changed that frame's length");
    check(TEST_CHANGE, n_cmp_rise - c0 == 50,
          $sformatf("%0d CMPCLK pulses over normal, test and normal frames", n_cmp_rise - c0));
  endtask

  function automatic int code_failures();
    return check_fails[CODE_NORMAL] + check_fails[CODE_D0] + check_fails[CODE_DPLUS]
         + check_fails[CODE_DMINUS] + check_fails[TAG] + check_fails[VALID_DUE];
  endfunction

  task automatic reset_in_frame(input bit test_frame, input int at_cycle);
    int  v0, f0;
    bit  held;
    real one_input[];
    vin  = 333.3 * LSB;
    test = test_frame;
    run  = 1'b1;
    @(posedge sample);
    cycles(at_cycle);
    rst_n = 1'b0;

    // RUN stays high through reset: no frame may start
    cycles(2);
    held = 1;
    for (int k = 0; k < 12; k++) begin
      if (!outputs_reset()) held = 0;
      #(PERIOD / 2.0);
    end
    check(RESET_OUTPUTS, held, "an output left its reset value while RST_N was low");
    cycles(1);
    rst_n = 1'b1;
    run   = 1'b0;
    test  = 1'b0;
    cycles(4);

    // the next frame after release
    v0 = n_valid_rise;
    f0 = code_failures();
    one_input    = new[1];
    one_input[0] = -77.7 * LSB;
    frames(one_input, test_frame);
    check(RESET_RECOVERY, n_valid_rise - v0 == (test_frame ? 3 : 1) && code_failures() == f0,
          $sformatf("%0d VALID pulses, %0d failed code checks in the first frame after reset",
                    n_valid_rise - v0, code_failures() - f0));
  endtask

  // ---- sequence ---------------------------------------------------------------------------------
  real inputs[];

  initial begin
    $display("mismatched set: pairs 0..8, dummy, Ccal off by (ppm)");
    #1;
    for (int i = 0; i <= 10; i++) $write(" %0.0f", u_array.draw[i] * 1.0e6);
    $display("");

    // reset for four cycles
    cycles(2);
    probing = 1;
    cycles(2);
    rst_n = 1'b1;
    cycles(4);

    // normal and test frames, ideal array
    ideal_set = 1;
    u_array.use_ideal();
    sweep_inputs(inputs);
    frames(inputs, 1'b0);
    test_inputs(inputs);
    frames(inputs, 1'b1);

    // normal and test frames, mismatched array with offset
    ideal_set = 0;
    u_array.use_mismatched();
    sweep_inputs(inputs);
    frames(inputs, 1'b0);
    test_inputs(inputs);
    frames(inputs, 1'b1);

    // RUN and TEST
    run_single();
    run_held_and_dropped();
    test_change();

    // reset inside a normal frame and inside a test frame
    reset_in_frame(1'b0, 8);
    reset_in_frame(1'b1, 22);

    cycles(8);
    report(1);
  end

  // the cycle limit ends a run that lost its way
  initial begin
    repeat (MAX_CYCLES) @(posedge clk);
    report(0);
  end

endmodule
