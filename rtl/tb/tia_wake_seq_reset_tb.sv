// Reset test of tia_wake_seq: no output may be unknown once reset has been applied

`timescale 1ns / 1ps

module tia_wake_seq_reset_tb;

  localparam real PERIOD = 1000.0;
  localparam real DRIVE  = 300.0;
  localparam int  WAKE_CYCLES = 140;

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b1;
  logic       en       = 1'b0;
  logic       range_hi = 1'b0;
  logic [5:0] n        = 6'd20;
  logic [5:0] m        = 6'd34;
  logic       ana_en, fb_rst, rng_hi, hold, ready;

  tia_wake_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int    unknown_outputs = 0;
  int    samples = 0;
  string pass_name;

  task automatic check_known(input string when);
    logic [4:0] outputs;

    outputs = {ana_en, fb_rst, rng_hi, hold, ready};
    samples++;
    if ($isunknown(outputs)) begin
      for (int bit_index = 0; bit_index < 5; bit_index++)
        if ($isunknown(outputs[bit_index]))
          unknown_outputs++;
      $display("FAIL %0t %s, %s: ana_en %b fb_rst %b rng_hi %b hold %b ready %b",
               $realtime, pass_name, when, ana_en, fb_rst, rng_hi, hold, ready);
    end
  endtask

  // Cycles after EN rises to reach each state with n = 20 and m = 34
  int    state_cycles [4] = '{1, 10, 40, 70};
  string state_names  [4] = '{"OFF", "RESET", "SETTLE", "AWAKE"};

  task automatic force_unknown();
    force dut.count      = 6'bxxxxxx;
    force dut.en_sync    = 2'bxx;
    force dut.range_sync = 2'bxx;
    force dut.released   = 1'bx;
    force dut.biased     = 1'bx;
    force dut.ready      = 1'bx;
    force dut.rng_hi     = 1'bx;
    force dut.ana_en     = 1'bx;
    #(1.0);
    release dut.count;
    release dut.en_sync;
    release dut.range_sync;
    release dut.released;
    release dut.biased;
    release dut.ready;
    release dut.rng_hi;
    release dut.ana_en;
    if (!$isunknown(ana_en) || !$isunknown(fb_rst) || !$isunknown(rng_hi) || !$isunknown(hold)
        || !$isunknown(ready))
      $fatal(1, "forcing left a known output (%b%b%b%b%b), so the pass would prove nothing",
             ana_en, fb_rst, rng_hi, hold, ready);
  endtask

  task automatic next_cycle(input int count = 1);
    repeat (count) begin
      @(posedge clk);
      #(DRIVE);
    end
  endtask

  // Reset with the clock running and the inputs known, then a wake, a RANGE change and EN low,
  // checking every output in every cycle.
  task automatic reset_and_run();
    en       = 1'b0;
    range_hi = 1'b0;
    rst_n    = 1'b0;
    #(100.0);
    check_known("during reset");
    next_cycle(2);
    check_known("during reset");
    rst_n = 1'b1;
    #(100.0);
    check_known("at release");

    en = 1'b1;
    for (int cycle = 0; cycle < WAKE_CYCLES; cycle++) begin
      if (cycle == 70)
        range_hi = 1'b1;
      next_cycle();
      check_known("after release");
    end
    en = 1'b0;
    for (int cycle = 0; cycle < 5; cycle++) begin
      next_cycle();
      check_known("after EN low");
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Every register of the instance is x at time zero.
    pass_name = "from power-up";
    next_cycle(2);
    reset_and_run();

    // Reset from every state, first as it stands and then with every register but the state
    // enum forced unknown. The enum cannot be forced from here without a cast that Icarus
    // cannot name, and the power-up pass has already started it unknown.
    foreach (state_cycles[s]) begin
      pass_name = $sformatf("from %s", state_names[s]);
      en = 1'b1;
      next_cycle(state_cycles[s]);
      reset_and_run();

      pass_name = $sformatf("from %s with its registers unknown", state_names[s]);
      en = 1'b1;
      next_cycle(state_cycles[s]);
      force_unknown();
      reset_and_run();
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
