// ==== sadc_logic_cosim.sv ========================================================================
// sadc_logic packed into vectors for ngspice's d_cosim
// =================================================================================================

// vlnggen lists a Verilated model's ports sorted by C type, not by declaration, and its shim reads
// an output bit with (1 << i) on a plain int, which is wrong above bit 31. So the inputs are one
// vector and the outputs two vectors of different C types, each under 32 bits: o_dig (16-bit type)
// comes first on the d_cosim instance, then o_ana (32-bit type). In each vector the first node
// listed is the MSB. `make logic` checks the generated order against this.

module sadc_logic_cosim (
    input  logic [4:0]  i_vec,   // clk rst_n run test cmp
    output logic [12:0] o_dig,   // dout[9:0] valid tag[1:0]
    output logic [22:0] o_ana    // sample cmp_clk en[8:0] b[8:0] cal_en cal_pos cal_neg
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
