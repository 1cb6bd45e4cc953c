// Sequencer of the four-channel front end. One tia_wake_seq runs the wake for every channel, and
// its outputs pass one register stage on their way out. On the edge where that stage enters reset
// (the wake from off, or a RANGE restart raising fb_rst), it latches the channel enables and the
// four ambient-light codes, so a value written during a pulse takes effect at the next wake and a
// DAC never moves while its feedback is released.

`timescale 1ns / 1ps

module tia4_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       range_hi,
  input  logic [5:0] n,
  input  logic [5:0] m,
  input  logic [3:0] ch_en,
  input  logic [5:0] alc0,
  input  logic [5:0] alc1,
  input  logic [5:0] alc2,
  input  logic [5:0] alc3,
  output logic [3:0] ana_en,
  output logic       fb_rst,
  output logic       rng_hi,
  output logic       hold,
  output logic       ready,
  output logic [5:0] code0,
  output logic [5:0] code1,
  output logic [5:0] code2,
  output logic [5:0] code3
);

  logic powered;
  logic sequencer_fb_rst;
  logic sequencer_rng_hi;
  logic sequencer_hold;
  logic sequencer_ready;

  tia_wake_seq sequencer (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .range_hi (range_hi),
    .n        (n),
    .m        (m),
    .ana_en   (powered),
    .fb_rst   (sequencer_fb_rst),
    .rng_hi   (sequencer_rng_hi),
    .hold     (sequencer_hold),
    .ready    (sequencer_ready)
  );

  // tia_wake_seq shows its next state on no port, so the latch can't share its edge. The output
  // stage adds one cycle from EN and RANGE to every output and keeps their timing relative to one
  // another.
  logic powered_out;
  logic released;
  logic biased;

  // Stored inverted, as in tia_wake_seq, so fb_rst and hold are high out of a two-state power-up.
  assign fb_rst = ~released;
  assign hold   = ~biased;

  // entry into reset, one edge ahead in the sequencer
  wire wake        = powered && !powered_out;
  wire restart     = powered && sequencer_fb_rst && released;
  wire enter_reset = wake || restart;

  // output stage and latch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      powered_out <= 1'b0;
      released    <= 1'b0;
      biased      <= 1'b0;
      rng_hi      <= 1'b0;
      ready       <= 1'b0;
      ana_en      <= 4'b0000;
      code0       <= 6'd0;
      code1       <= 6'd0;
      code2       <= 6'd0;
      code3       <= 6'd0;
    end else begin
      powered_out <= powered;
      released    <= ~sequencer_fb_rst;
      biased      <= ~sequencer_hold;
      rng_hi      <= sequencer_rng_hi;
      ready       <= sequencer_ready;

      if (!powered) begin
        ana_en <= 4'b0000;
      end else if (enter_reset) begin
        ana_en <= ch_en;
        code0  <= alc0;
        code1  <= alc1;
        code2  <= alc2;
        code3  <= alc3;
      end
    end
  end

endmodule
