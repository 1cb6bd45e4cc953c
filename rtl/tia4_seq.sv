// Sequencer of the four-channel front end. One tia_wake_seq runs the wake for every channel, and
// each channel's ana_en is the sequencer's ana_en gated by its own enable. The channel enables and
// the four ambient-light codes are latched on the edge where the sequencer enters its reset phase,
// at the wake from off and at a RANGE restart, so a value written during a pulse takes effect at
// the next wake and a DAC never moves while its feedback is released.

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

  logic       powered;
  logic [3:0] channels;

  tia_wake_seq sequencer (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .range_hi (range_hi),
    .n        (n),
    .m        (m),
    .ana_en   (powered),
    .fb_rst   (fb_rst),
    .rng_hi   (rng_hi),
    .hold     (hold),
    .ready    (ready)
  );

  // tia_wake_seq has no port for its next state, so the latch reads its synchronized EN and its
  // RANGE compare by hierarchical reference. That puts the latch on the very edge that powers the
  // channels or raises fb_rst, where a copy of the synchronizers could resolve a cycle apart.
  wire en_s         = sequencer.en_s;
  wire range_change = sequencer.range_change;

  // Off, powered is low. Released, fb_rst is low.
  wire wake         = en_s && !powered;
  wire restart      = en_s && !fb_rst && range_change;
  wire enter_reset  = wake || restart;

  // channel enables and codes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      channels <= 4'b0000;
      code0    <= 6'd0;
      code1    <= 6'd0;
      code2    <= 6'd0;
      code3    <= 6'd0;
    end else if (!en_s) begin
      channels <= 4'b0000;
    end else if (enter_reset) begin
      channels <= ch_en;
      code0    <= alc0;
      code1    <= alc1;
      code2    <= alc2;
      code3    <= alc3;
    end
  end

  // The enables are cleared on the edge that powers down, so at every edge both inputs of each
  // gate move the same way and ana_en cannot glitch when a channel is dropped at a wake.
  assign ana_en = channels & {4{powered}};

endmodule
