// d_cosim shell for tia_wake_seq with one input and one output vector, as vlnggen reorders ports.
// d_cosim takes the bits of a vector MSB first, so a deck lists din[15] first and clk last.

`timescale 1ns / 1ps

module tia_wake_seq_cosim (
  input  logic [15:0] din,
  output logic [4:0]  dout
);

  tia_wake_seq sequencer (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .en       (din[2]),
    .range_hi (din[3]),
    .n        (din[9:4]),
    .m        (din[15:10]),
    .ana_en   (dout[0]),
    .fb_rst   (dout[1]),
    .rng_hi   (dout[2]),
    .ready    (dout[3]),
    .hold     (dout[4])
  );

endmodule
