// trim_sar for ngspice's d_cosim: one input vector and one output vector.
`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [2:0] pins_in,   // clk en cmp
    output logic [9:0] pins_out   // short_in int_rst gm_en latch_clk done code[4:0]
);

  logic short_in, int_rst, gm_en, latch_clk, done;
  logic [4:0] code;

  trim_sar trim (
      .clk(pins_in[2]),
      .en(pins_in[1]),
      .cmp(pins_in[0]),
      .short_in,
      .int_rst,
      .gm_en,
      .latch_clk,
      .done,
      .code
  );

  assign pins_out = {short_in, int_rst, gm_en, latch_clk, done, code};

endmodule
