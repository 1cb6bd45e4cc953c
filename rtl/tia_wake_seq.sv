// Wake sequencer of the dally-tia front end, clocked from the 1 MHz bench clock on VDDL.
// When the synchronized EN rises we power the analog blocks (ana_en), clamp the OTA output (hold)
// for 6 cycles until its output stage is biased, and hold the feedback capacitors in reset for
// max(N, 20) cycles. Then fb_rst is released and ready rises max(M, 34) cycles later, once OUT has
// settled. A RANGE change while enabled re-enters reset on the edge that loads rng_hi, and EN low
// returns to the off state at the next edge.

`timescale 1ns / 1ps

module tia_wake_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       range_hi,
  input  logic [5:0] n,
  input  logic [5:0] m,
  output logic       ana_en,
  output logic       fb_rst,
  output logic       rng_hi,
  output logic       hold,
  output logic       ready
);

  localparam logic [5:0] MIN_RESET   = 6'd20;
  localparam logic [5:0] MIN_READY   = 6'd34;
  localparam logic [5:0] HOLD_CYCLES = 6'd6;

  typedef enum logic [1:0] {
    OFF    = 2'd0,
    RESET  = 2'd1,
    SETTLE = 2'd2,
    AWAKE  = 2'd3
  } state_t;

  logic [1:0] en_sync;
  logic [1:0] range_sync;
  state_t     state;
  logic [5:0] count;
  logic       released;
  logic       biased;

  wire [5:0] reset_cycles = (n < MIN_RESET) ? MIN_RESET : n;
  wire [5:0] ready_cycles = (m < MIN_READY) ? MIN_READY : m;
  wire       en_s         = en_sync[1];
  wire       range_s      = range_sync[1];
  wire       range_change = range_s != rng_hi;

  // Stored inverted so that fb_rst and hold are high out of a two-state power-up, before rst_n
  // arrives.
  assign fb_rst = ~released;
  assign hold   = ~biased;

  // input synchronizers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync    <= 2'b00;
      range_sync <= 2'b00;
    end else begin
      en_sync    <= {en_sync[0], en};
      range_sync <= {range_sync[0], range_hi};
    end
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= OFF;
      count    <= 6'd0;
      ana_en   <= 1'b0;
      released <= 1'b0;
      biased   <= 1'b0;
      ready    <= 1'b0;
      rng_hi   <= 1'b0;
    end else if (!en_s) begin
      state    <= OFF;
      count    <= 6'd0;
      ana_en   <= 1'b0;
      released <= 1'b0;
      biased   <= 1'b0;
      ready    <= 1'b0;
      rng_hi   <= range_s;
    end else begin
      case (state)
        OFF: begin
          state  <= RESET;
          count  <= 6'd1;
          ana_en <= 1'b1;
          rng_hi <= range_s;
        end

        RESET: begin
          if (count >= HOLD_CYCLES)
            biased <= 1'b1;

          if (range_change) begin
            count  <= 6'd1;
            rng_hi <= range_s;
          end else if (count >= reset_cycles) begin
            state    <= SETTLE;
            released <= 1'b1;
            count    <= 6'd1;
          end else begin
            count <= count + 6'd1;
          end
        end

        SETTLE, AWAKE: begin
          if (range_change) begin
            state    <= RESET;
            count    <= 6'd1;
            released <= 1'b0;
            ready    <= 1'b0;
            rng_hi   <= range_s;
          end else if (state == SETTLE && count >= ready_cycles) begin
            state <= AWAKE;
            ready <= 1'b1;
          end else if (state == SETTLE) begin
            count <= count + 6'd1;
          end
        end
      endcase
    end
  end

endmodule
