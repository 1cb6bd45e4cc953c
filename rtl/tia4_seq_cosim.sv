// d_cosim shell for tia4_seq. d_cosim takes the bits of each vector MSB first, and a deck lists
// the 44 inputs as din[43] (alc3[5]) first and clk last, then the 32 outputs from dout[31].
//
// vlnggen reorders ports, and its shim sets an input bit by shifting an int, so a port wider than
// 32 bits loses its upper bits. The inputs therefore come in two ports, din_high (din[43:32]) and
// din_low (din[31:0]). Verilator lists the narrower port first, which keeps the order above, and
// build_cosim.sh stops if it ever lists them otherwise.

`timescale 1ns / 1ps

module tia4_seq_cosim (
  input  logic [11:0] din_high,
  input  logic [31:0] din_low,
  output logic [31:0] dout
);

  wire [43:0] din = {din_high, din_low};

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
