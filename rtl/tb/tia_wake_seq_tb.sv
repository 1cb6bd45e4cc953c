// Self-checking bench of tia_wake_seq against a cycle model of its wake sequence

`timescale 1ns / 1ps

module tia_wake_seq_tb;

  localparam int MIN_RESET   = 20;
  localparam int MIN_READY   = 34;
  localparam int HOLD_CYCLES = 6;
  localparam int SYNC_STAGES = 2;

  // Inputs change 300 ns after a rising edge and outputs are compared at 600 ns, so neither
  // races the clock.
  localparam real PERIOD = 1000.0;
  localparam real DRIVE  = 300.0;
  localparam real SAMPLE = 600.0;

  localparam int RANDOM_CYCLES = 20000;
  localparam int MAX_REPORTS   = 20;

  typedef enum int {OFF, RESET, SETTLE, AWAKE} phase_t;

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b0;
  logic       en       = 1'b0;
  logic       range_hi = 1'b0;
  logic [5:0] n        = 6'd20;
  logic [5:0] m        = 6'd34;
  logic       ana_en, fb_rst, rng_hi, hold, ready;

  tia_wake_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // reference model
  logic [SYNC_STAGES-1:0] model_en_sync;
  logic [SYNC_STAGES-1:0] model_range_sync;
  phase_t phase;
  int     age;
  logic   model_ana_en, model_fb_rst, model_rng_hi, model_hold, model_ready;

  function automatic int floor_at(input logic [5:0] value, input int least);
    return (int'(value) < least) ? least : int'(value);
  endfunction

  task automatic model_clear();
    model_en_sync    = '0;
    model_range_sync = '0;
    phase            = OFF;
    age              = 0;
    model_ana_en     = 1'b0;
    model_fb_rst     = 1'b1;
    model_rng_hi     = 1'b0;
    model_hold       = 1'b1;
    model_ready      = 1'b0;
  endtask

  task automatic model_off(input logic range_now);
    phase        = OFF;
    age          = 0;
    model_ana_en = 1'b0;
    model_fb_rst = 1'b1;
    model_hold   = 1'b1;
    model_ready  = 1'b0;
    model_rng_hi = range_now;
  endtask

  // A restart keeps the hold clamp released once the output stage is biased.
  task automatic model_restart(input logic range_now);
    phase        = RESET;
    age          = 0;
    model_ana_en = 1'b1;
    model_fb_rst = 1'b1;
    model_ready  = 1'b0;
    model_rng_hi = range_now;
  endtask

  task automatic model_edge();
    logic en_now, range_now;

    en_now           = model_en_sync[SYNC_STAGES-1];
    range_now        = model_range_sync[SYNC_STAGES-1];
    model_en_sync    = {model_en_sync[SYNC_STAGES-2:0], en};
    model_range_sync = {model_range_sync[SYNC_STAGES-2:0], range_hi};
    age              = age + 1;

    if (!en_now) begin
      model_off(range_now);
    end else begin
      case (phase)
        OFF:
          model_restart(range_now);

        RESET: begin
          if (age >= HOLD_CYCLES)
            model_hold = 1'b0;
          if (range_now != model_rng_hi) begin
            model_restart(range_now);
          end else if (age >= floor_at(n, MIN_RESET)) begin
            phase        = SETTLE;
            age          = 0;
            model_fb_rst = 1'b0;
          end
        end

        SETTLE, AWAKE: begin
          if (range_now != model_rng_hi) begin
            model_restart(range_now);
          end else if (phase == SETTLE && age >= floor_at(m, MIN_READY)) begin
            phase       = AWAKE;
            model_ready = 1'b1;
          end
        end
      endcase
    end
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      model_clear();
    else
      model_edge();
  end

  // comparison
  int    checks   = 0;
  int    failures = 0;
  int    output_checks [5];
  string test_case = "power-up";

  task automatic compare(input string name, input int index, input logic actual, input logic expected);
    checks++;
    output_checks[index]++;
    if (actual !== expected) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("FAIL %0t %s: %s is %b, model %b (phase %s, age %0d, n %0d, m %0d)",
                 $realtime, test_case, name, actual, expected, phase.name(), age, n, m);
    end
  endtask

  always @(posedge clk) begin
    #(SAMPLE);
    compare("ana_en", 0, ana_en, model_ana_en);
    compare("fb_rst", 1, fb_rst, model_fb_rst);
    compare("rng_hi", 2, rng_hi, model_rng_hi);
    compare("hold",   3, hold,   model_hold);
    compare("ready",  4, ready,  model_ready);
  end

  // timing against the documented figures, apart from the model
  task automatic expect_cycles(input string what, input int actual, input int expected);
    checks++;
    if (actual != expected) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("FAIL %0t %s: %s took %0d cycles, expected %0d (n %0d, m %0d)",
                 $realtime, test_case, what, actual, expected, n, m);
    end
  endtask

  // stimulus
  int seed = 1;

  function automatic int pick(input int below);
    return $unsigned($random(seed)) % below;
  endfunction

  task automatic next_cycle(input int count = 1);
    repeat (count) begin
      @(posedge clk);
      #(DRIVE);
    end
  endtask

  task automatic go_off(input int cycles = SYNC_STAGES + 2);
    en = 1'b0;
    next_cycle(cycles);
  endtask

  task automatic wait_phase(input phase_t target, input int at_age, input int limit = 200);
    int waited = 0;
    while (!(phase == target && age >= at_age) && waited < limit) begin
      next_cycle();
      waited++;
    end
    if (waited == limit) begin
      failures++;
      $display("FAIL %0t %s: model never reached %s at age %0d", $realtime, test_case,
               target.name(), at_age);
    end
  endtask

  // One wake from off, timed on the outputs alone: the synchronizer latency, the hold clamp,
  // the reset length and the READY delay.
  task automatic timed_wake(input logic [5:0] n_value, input logic [5:0] m_value);
    int cycle = 0;
    int ana_at = -1, hold_at = -1, release_at = -1, ready_at = -1;

    n = n_value;
    m = m_value;
    $sformat(test_case, "wake n %0d m %0d", n_value, m_value);
    en = 1'b1;
    while (ready_at < 0 && cycle < 200) begin
      next_cycle();
      cycle++;
      if (ana_en === 1'b1 && ana_at < 0) ana_at = cycle;
      if (hold === 1'b0 && hold_at < 0) hold_at = cycle;
      if (fb_rst === 1'b0 && release_at < 0) release_at = cycle;
      if (ready === 1'b1 && ready_at < 0) ready_at = cycle;
    end
    expect_cycles("EN to ana_en", ana_at, SYNC_STAGES + 1);
    expect_cycles("hold clamp", hold_at - ana_at, HOLD_CYCLES);
    expect_cycles("feedback reset", release_at - ana_at, floor_at(n_value, MIN_RESET));
    expect_cycles("release to ready", ready_at - release_at, floor_at(m_value, MIN_READY));
    next_cycle(3);
    go_off();
  endtask

  task automatic toggle_range_at(input phase_t target, input int at_age, input int extra);
    $sformat(test_case, "range change in %s at age %0d", target.name(), at_age);
    en = 1'b1;
    wait_phase(target, at_age);
    range_hi = ~range_hi;
    next_cycle(extra);
  endtask

  // The model restarts its age on every edge while off, so in OFF the age counts the cycles
  // since EN rose instead.
  task automatic reset_in(input phase_t target, input int at_age, input int length);
    $sformat(test_case, "reset in %s at age %0d for %0d", target.name(), at_age, length);
    en = 1'b1;
    if (target == OFF)
      next_cycle(at_age);
    else
      wait_phase(target, at_age);
    rst_n = 1'b0;
    next_cycle(length);
    rst_n = 1'b1;
    next_cycle(SYNC_STAGES + 2);
  endtask

  localparam int EDGES = 8;
  logic [5:0] n_edges [EDGES] = '{6'd0, 6'd1, 6'd19, 6'd20, 6'd21, 6'd24, 6'd25, 6'd63};
  logic [5:0] m_edges [EDGES] = '{6'd0, 6'd1, 6'd33, 6'd34, 6'd35, 6'd36, 6'd38, 6'd63};

  phase_t states [4] = '{OFF, RESET, SETTLE, AWAKE};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    for (int i = 0; i < 5; i++) output_checks[i] = 0;

    // power-up reset
    next_cycle(3);
    rst_n = 1'b1;
    next_cycle(4);

    // N and M at their floors and edges, in both ranges
    foreach (n_edges[i])
      foreach (m_edges[j]) begin
        range_hi = (i + j) % 2;
        timed_wake(n_edges[i], m_edges[j]);
      end

    // RANGE changes while waking and while awake
    n = 6'd20;
    m = 6'd34;
    for (int at_age = 0; at_age < MIN_RESET; at_age++) begin
      toggle_range_at(RESET, at_age, MIN_RESET + MIN_READY + 4);
      go_off();
    end
    for (int at_age = 0; at_age < MIN_READY; at_age += 3) begin
      toggle_range_at(SETTLE, at_age, MIN_RESET + MIN_READY + 4);
      go_off();
    end
    foreach (m_edges[j]) begin
      m = m_edges[j];
      toggle_range_at(AWAKE, 2, 70);
      toggle_range_at(AWAKE, 2, 1);
      toggle_range_at(AWAKE, 0, 90);
      go_off();
    end

    // RANGE pulses shorter than the synchronizer
    test_case = "one-cycle RANGE pulse";
    en = 1'b1;
    wait_phase(AWAKE, 3);
    range_hi = ~range_hi;
    next_cycle();
    range_hi = ~range_hi;
    next_cycle(70);
    go_off();

    // EN pulses shorter than the synchronizer, and glitches between two edges
    for (int width = 1; width <= SYNC_STAGES + 1; width++) begin
      $sformat(test_case, "EN pulse of %0d cycles", width);
      en = 1'b1;
      next_cycle(width);
      go_off(6);
    end
    test_case = "EN glitch between edges";
    en = 1'b1;
    #(200.0);
    en = 1'b0;
    next_cycle(6);
    test_case = "EN dropped in reset and in settle";
    en = 1'b1;
    wait_phase(RESET, 3);
    go_off(2);
    en = 1'b1;
    wait_phase(SETTLE, 2);
    go_off(2);
    test_case = "EN high for one cycle while off";
    en = 1'b1;
    next_cycle();
    en = 1'b0;
    next_cycle();
    en = 1'b1;
    next_cycle();
    go_off(6);

    // reset asserted in every state
    foreach (states[s])
      for (int at_age = 0; at_age <= 2; at_age++) begin
        reset_in(states[s], at_age, 1 + at_age);
        wait_phase(AWAKE, 1);
        go_off();
      end
    test_case = "reset pulse shorter than a cycle";
    en = 1'b1;
    wait_phase(SETTLE, 1);
    rst_n = 1'b0;
    #(100.0);
    rst_n = 1'b1;
    next_cycle(60);
    go_off();

    // random stimulus, N and M changed only while off
    test_case = "random";
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      if (phase == OFF && en == 1'b0 && pick(8) == 0) begin
        n = (pick(3) == 0) ? 6'(pick(64)) : n_edges[pick(EDGES)];
        m = (pick(3) == 0) ? 6'(pick(64)) : m_edges[pick(EDGES)];
      end
      if (!rst_n)
        rst_n = 1'b1;
      else if (pick(400) == 0)
        rst_n = 1'b0;
      if (en ? pick(120) == 0 : pick(15) == 0)
        en = ~en;
      if (pick(60) == 0)
        range_hi = ~range_hi;
      next_cycle();
    end
    rst_n = 1'b1;
    go_off();

    $display("checks per output: ana_en %0d, fb_rst %0d, rng_hi %0d, hold %0d, ready %0d",
             output_checks[0], output_checks[1], output_checks[2], output_checks[3],
             output_checks[4]);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

endmodule
