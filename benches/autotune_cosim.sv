`timescale 1ns/1ps

// d_cosim maps one input and one output vector, most significant bit first
module autotune_cosim (
  input  logic [9:0]  pins_in,
  output logic [13:0] pins_out
);

  autotune logic_block (
    .clk(pins_in[9]),
    .rst_n(pins_in[8]),
    .auto(pins_in[7]),
    .d_in(pins_in[6:1]),
    .cmp_out(pins_in[0]),
    .c(pins_out[13:8]),
    .tone_en(pins_out[7]),
    .tone_hp(pins_out[6]),
    .tone_hn(pins_out[5]),
    .tone_l(pins_out[4]),
    .cmp_en(pins_out[3]),
    .cmp_s(pins_out[2]),
    .cmp_d(pins_out[1]),
    .done(pins_out[0])
  );

endmodule
