// d_cosim shell for tia4_seq with one input and one output vector, as vlnggen reorders ports.
// d_cosim takes the bits of a vector MSB first, so a deck lists din[43] (alc3[5]) first and clk last.

`timescale 1ns / 1ps

module tia4_seq_cosim (
  input  logic [43:0] din,
  output logic [31:0] dout
);

  tia4_seq sequencer (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .en       (din[2]),
    .range_hi (din[3]),
    .n        (din[9:4]),
    .m        (din[15:10]),
    .ch_en    (din[19:16]),
    .alc0     (din[25:20]),
    .alc1     (din[31:26]),
    .alc2     (din[37:32]),
    .alc3     (din[43:38]),
    .ready    (dout[0]),
    .fb_rst   (dout[1]),
    .rng_hi   (dout[2]),
    .hold     (dout[3]),
    .ana_en   (dout[7:4]),
    .code0    (dout[13:8]),
    .code1    (dout[19:14]),
    .code2    (dout[25:20]),
    .code3    (dout[31:26])
  );

endmodule
