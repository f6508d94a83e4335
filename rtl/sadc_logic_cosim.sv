// sadc_logic_cosim: sadc_logic packed into vectors for ngspice's d_cosim (built by `ngspice vlnggen`).
//
// vlnggen lists a Verilated model's ports in the order of Verilator's header, which sorts them
// by C type (8-, 16-, 32-, 64-bit) and not by declaration, and its shim reads an output bit with
// (1 << i) on a plain int, which is wrong for any bit above 31. So the inputs are one vector,
// and the 36 outputs are two vectors of different C types, each under 32 bits, whose order in
// the d_cosim instance is fixed by their types: first o_dig (16-bit type), then o_ana (32-bit).
// `make logic` checks the generated inputs.h and outputs.h against this order.
//
// In each vector the first node listed on the d_cosim instance is the vector's MSB.
//
//   d_cosim input  list  (i_vec[4] first):
//     i_vec[4] clk   i_vec[3] rst_n   i_vec[2] run   i_vec[1] test   i_vec[0] cmp
//
//   d_cosim output list, o_dig[12] first, then o_ana[22] first:
//     o_dig[12:3] dout[9:0]   o_dig[2] valid   o_dig[1:0] tag[1:0]
//     o_ana[22] sample   o_ana[21] cmp_clk   o_ana[20:12] en[8:0]   o_ana[11:3] b[8:0]
//     o_ana[2] cal_en    o_ana[1] cal_pos    o_ana[0] cal_neg
//
// that is, [dout9 .. dout0 valid tag1 tag0 sample cmp_clk en8 .. en0 b8 .. b0 cal_en cal_pos cal_neg].

module sadc_logic_cosim (
    input  logic [4:0]  i_vec,
    output logic [12:0] o_dig,
    output logic [22:0] o_ana
);

  logic       sample, cmp_clk, cal_en, cal_pos, cal_neg, valid;
  logic [8:0] en, b;
  logic [9:0] dout;
  logic [1:0] tag;

  sadc_logic u_logic (
      .clk    (i_vec[4]),
      .rst_n  (i_vec[3]),
      .run    (i_vec[2]),
      .test   (i_vec[1]),
      .cmp    (i_vec[0]),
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

  assign o_dig = {dout, valid, tag};
  assign o_ana = {sample, cmp_clk, en, b, cal_en, cal_pos, cal_neg};

endmodule
