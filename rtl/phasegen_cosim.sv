// Co-simulation shell with one input vector and one output vector. d_cosim maps
// ports by position, the first node of each bracket being the vector's MSB.

`timescale 1ns / 1ps

module phasegen_cosim #(
    parameter int BLANK = 4
) (
    input  logic [4:0] pins_in,   // {clk, rst_n, en, rst_n_late, en_late}
    output logic [4:0] pins_out   // {rst, az, hi, fb, hold}
);

  phasegen #(.BLANK(BLANK)) phases (
      .clk       (pins_in[4]),
      .rst_n     (pins_in[3]),
      .en        (pins_in[2]),
      .rst_n_late(pins_in[1]),
      .en_late   (pins_in[0]),
      .rst       (pins_out[4]),
      .az        (pins_out[3]),
      .hi        (pins_out[2]),
      .fb        (pins_out[1]),
      .hold      (pins_out[0])
  );

endmodule
