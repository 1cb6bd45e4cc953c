// Reset test of tia4_seq: no output may be unknown once reset has been applied

`timescale 1ns / 1ps

module tia4_seq_reset_tb;

  localparam real PERIOD = 1000.0;
  localparam real DRIVE  = 300.0;
  localparam int  WAKE_CYCLES = 150;
  localparam int  OUTPUT_BITS = 32;

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b1;
  logic       en       = 1'b0;
  logic       range_hi = 1'b0;
  logic [5:0] n        = 6'd20;
  logic [5:0] m        = 6'd34;
  logic [3:0] ch_en    = 4'b1011;
  logic [5:0] alc0     = 6'd30;
  logic [5:0] alc1     = 6'd1;
  logic [5:0] alc2     = 6'd62;
  logic [5:0] alc3     = 6'd45;
  logic [3:0] ana_en;
  logic       fb_rst, rng_hi, hold, ready;
  logic [5:0] code0, code1, code2, code3;

  tia4_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  wire [OUTPUT_BITS-1:0] outputs = {code3, code2, code1, code0, ana_en, hold, rng_hi, fb_rst, ready};

  int    unknown_outputs = 0;
  int    samples = 0;
  string pass_name;

  task automatic check_known(input string when);
    samples++;
    if ($isunknown(outputs)) begin
      for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
        if ($isunknown(outputs[bit_index]))
          unknown_outputs++;
      $display("FAIL %0t %s, %s: ana_en %b fb_rst %b rng_hi %b hold %b ready %b codes %b %b %b %b",
               $realtime, pass_name, when, ana_en, fb_rst, rng_hi, hold, ready, code0, code1,
               code2, code3);
    end
  endtask

  // Cycles after EN rises to reach each phase at the outputs with n = 20 and m = 34
  int    phase_cycles [4] = '{2, 12, 42, 72};
  string phase_names  [4] = '{"OFF", "RESET", "SETTLE", "AWAKE"};

  task automatic force_unknown();
    force dut.powered_out             = 1'bx;
    force dut.released                = 1'bx;
    force dut.biased                  = 1'bx;
    force dut.rng_hi                  = 1'bx;
    force dut.ready                   = 1'bx;
    force dut.ana_en                  = 4'bxxxx;
    force dut.code0                   = 6'bxxxxxx;
    force dut.code1                   = 6'bxxxxxx;
    force dut.code2                   = 6'bxxxxxx;
    force dut.code3                   = 6'bxxxxxx;
    force dut.sequencer.count         = 6'bxxxxxx;
    force dut.sequencer.en_sync       = 2'bxx;
    force dut.sequencer.range_sync    = 2'bxx;
    force dut.sequencer.released      = 1'bx;
    force dut.sequencer.biased        = 1'bx;
    force dut.sequencer.ready         = 1'bx;
    force dut.sequencer.rng_hi        = 1'bx;
    force dut.sequencer.ana_en        = 1'bx;
    #(1.0);
    release dut.powered_out;
    release dut.released;
    release dut.biased;
    release dut.rng_hi;
    release dut.ready;
    release dut.ana_en;
    release dut.code0;
    release dut.code1;
    release dut.code2;
    release dut.code3;
    release dut.sequencer.count;
    release dut.sequencer.en_sync;
    release dut.sequencer.range_sync;
    release dut.sequencer.released;
    release dut.sequencer.biased;
    release dut.sequencer.ready;
    release dut.sequencer.rng_hi;
    release dut.sequencer.ana_en;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (!$isunknown(outputs[bit_index]))
        $fatal(1, "forcing left output bit %0d known (%b), so the pass would prove nothing",
               bit_index, outputs);
  endtask

  task automatic next_cycle(input int count = 1);
    repeat (count) begin
      @(posedge clk);
      #(DRIVE);
    end
  endtask

  // Reset with the clock running, then a wake, a RANGE change and EN low, checking every output
  // in every cycle. The code inputs are unknown while reset is applied and until EN rises, which
  // must not reach the outputs.
  task automatic reset_and_run();
    en       = 1'b0;
    range_hi = 1'b0;
    ch_en    = 4'bxxxx;
    alc0     = 6'bxxxxxx;
    alc1     = 6'bxxxxxx;
    alc2     = 6'bxxxxxx;
    alc3     = 6'bxxxxxx;
    rst_n    = 1'b0;
    #(100.0);
    check_known("during reset");
    next_cycle(2);
    check_known("during reset");
    rst_n = 1'b1;
    #(100.0);
    check_known("at release");
    next_cycle(3);
    check_known("off after release");

    ch_en = 4'b1011;
    alc0  = 6'd30;
    alc1  = 6'd1;
    alc2  = 6'd62;
    alc3  = 6'd45;
    en    = 1'b1;
    for (int cycle = 0; cycle < WAKE_CYCLES; cycle++) begin
      if (cycle == 75)
        range_hi = 1'b1;
      next_cycle();
      check_known("after release");
    end
    en = 1'b0;
    for (int cycle = 0; cycle < 6; cycle++) begin
      next_cycle();
      check_known("after EN low");
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Every register of the design is x at time zero.
    pass_name = "from power-up";
    next_cycle(2);
    reset_and_run();

    // Reset from every phase, first as it stands and then with every register but the state
    // enum of tia_wake_seq forced unknown. The enum cannot be forced from here without a cast
    // that Icarus cannot name, and the power-up pass has already started it unknown.
    foreach (phase_cycles[p]) begin
      pass_name = $sformatf("from %s", phase_names[p]);
      en = 1'b1;
      next_cycle(phase_cycles[p]);
      reset_and_run();

      pass_name = $sformatf("from %s with its registers unknown", phase_names[p]);
      en = 1'b1;
      next_cycle(phase_cycles[p]);
      force_unknown();
      reset_and_run();
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
