// tutvane_logic with one input and one output vector, for ngspice's d_cosim
module tutvane_cosim (
    input  logic [24:0] in,
    output logic [27:0] out
);

  tutvane_logic logic_core (
      .rst_n(in[0]),
      .clk_ref(in[1]),
      .clk_div(in[2]),
      .q(in[11:3]),
      .we(in[12]),
      .addr(in[16:13]),
      .wdata(in[24:17]),
      .dac(out[6:0]),
      .band(out[9:7]),
      .trim(out[13:10]),
      .bias_en(out[14]),
      .inj_en(out[15]),
      .cal(out[16]),
      .div_rst_n(out[17]),
      .gate_en(out[18]),
      .locked(out[19]),
      .rdata(out[27:20])
  );

endmodule
