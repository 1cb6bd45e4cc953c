// Self-checking bench of tia4_seq against a cycle model of the wake and the code latch

`timescale 1ns / 1ps

module tia4_seq_tb;

  localparam int MIN_RESET   = 20;
  localparam int MIN_READY   = 34;
  localparam int HOLD_CYCLES = 6;
  localparam int SYNC_STAGES = 2;
  localparam int CHANNELS    = 4;

  // EN and RANGE reach the outputs through the synchronizer and the output stage, so the model
  // runs its phases on inputs three edges old.
  localparam int LATENCY = SYNC_STAGES + 1;

  // Inputs change 300 ns after a rising edge and outputs are compared at 600 ns, so neither
  // races the clock.
  localparam real PERIOD = 1000.0;
  localparam real DRIVE  = 300.0;
  localparam real SAMPLE = 600.0;

  localparam int RANDOM_CYCLES = 30000;
  localparam int MAX_REPORTS   = 20;

  typedef enum int {OFF, RESET, SETTLE, AWAKE} phase_t;

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b0;
  logic       en       = 1'b0;
  logic       range_hi = 1'b0;
  logic [5:0] n        = 6'd20;
  logic [5:0] m        = 6'd34;
  logic [3:0] ch_en    = 4'b1111;
  logic [5:0] alc0     = 6'd0;
  logic [5:0] alc1     = 6'd0;
  logic [5:0] alc2     = 6'd0;
  logic [5:0] alc3     = 6'd0;
  logic [3:0] ana_en;
  logic       fb_rst, rng_hi, hold, ready;
  logic [5:0] code0, code1, code2, code3;

  tia4_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [5:0] alc_in(input int channel);
    case (channel)
      0: return alc0;
      1: return alc1;
      2: return alc2;
      default: return alc3;
    endcase
  endfunction

  function automatic logic [5:0] code_out(input int channel);
    case (channel)
      0: return code0;
      1: return code1;
      2: return code2;
      default: return code3;
    endcase
  endfunction

  // reference model
  logic [LATENCY-1:0] model_en_sync;
  logic [LATENCY-1:0] model_range_sync;
  phase_t     phase;
  int         age;
  int         wakes;
  logic       model_powered, model_fb_rst, model_rng_hi, model_hold, model_ready;
  logic [3:0] model_channels;
  logic [5:0] model_code [CHANNELS];

  function automatic int floor_at(input logic [5:0] value, input int least);
    return (int'(value) < least) ? least : int'(value);
  endfunction

  task automatic model_clear();
    model_en_sync    = '0;
    model_range_sync = '0;
    phase            = OFF;
    age              = 0;
    model_powered    = 1'b0;
    model_fb_rst     = 1'b1;
    model_rng_hi     = 1'b0;
    model_hold       = 1'b1;
    model_ready      = 1'b0;
    model_channels   = 4'b0000;
    for (int k = 0; k < CHANNELS; k++)
      model_code[k] = 6'd0;
  endtask

  task automatic model_off(input logic range_now);
    phase         = OFF;
    age           = 0;
    model_powered = 1'b0;
    model_fb_rst  = 1'b1;
    model_hold    = 1'b1;
    model_ready   = 1'b0;
    model_rng_hi  = range_now;
  endtask

  // The enables and codes on the inputs at this edge are taken for the wake that starts here.
  task automatic model_take_codes();
    model_channels = ch_en;
    for (int k = 0; k < CHANNELS; k++)
      model_code[k] = alc_in(k);
    wakes++;
  endtask

  // A restart keeps the hold clamp released once the output stage is biased.
  task automatic model_restart(input logic range_now);
    phase         = RESET;
    age           = 0;
    model_powered = 1'b1;
    model_fb_rst  = 1'b1;
    model_ready   = 1'b0;
    model_rng_hi  = range_now;
  endtask

  task automatic model_edge();
    logic en_now, range_now;

    en_now           = model_en_sync[LATENCY-1];
    range_now        = model_range_sync[LATENCY-1];
    model_en_sync    = {model_en_sync[LATENCY-2:0], en};
    model_range_sync = {model_range_sync[LATENCY-2:0], range_hi};
    age              = age + 1;

    if (!en_now) begin
      model_off(range_now);
    end else begin
      case (phase)
        OFF: begin
          model_take_codes();
          model_restart(range_now);
        end

        // A RANGE change here restarts the count, but fb_rst is already high and the codes stay.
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
            model_take_codes();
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
  int    output_checks [6];
  string test_case = "power-up";

  task automatic report(input string message);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL %0t %s: %s (phase %s, age %0d, n %0d, m %0d)", $realtime, test_case, message,
               phase.name(), age, n, m);
  endtask

  task automatic compare(input string name, input int group, input logic [5:0] actual,
                         input logic [5:0] expected);
    checks++;
    output_checks[group]++;
    if (actual !== expected)
      report($sformatf("%s is %0d (%b), model %0d", name, actual, actual, expected));
  endtask

  always @(posedge clk) begin
    #(SAMPLE);
    for (int k = 0; k < CHANNELS; k++)
      compare($sformatf("ana_en[%0d]", k), 0, 6'(ana_en[k]), 6'(model_powered && model_channels[k]));
    compare("fb_rst", 1, 6'(fb_rst), 6'(model_fb_rst));
    compare("rng_hi", 2, 6'(rng_hi), 6'(model_rng_hi));
    compare("hold",   3, 6'(hold),   6'(model_hold));
    compare("ready",  4, 6'(ready),  6'(model_ready));
    for (int k = 0; k < CHANNELS; k++)
      compare($sformatf("code%0d", k), 5, code_out(k), model_code[k]);
  end

  // Apart from the model: a code or a channel enable moves only with fb_rst high after the edge,
  // and a channel that stays powered keeps its code.
  logic [3:0] last_ana_en = 4'b0000;
  logic [5:0] last_code [CHANNELS] = '{6'd0, 6'd0, 6'd0, 6'd0};

  always @(posedge clk) begin
    #(SAMPLE);
    if (rst_n) begin
      for (int k = 0; k < CHANNELS; k++) begin
        checks++;
        if (code_out(k) !== last_code[k] && fb_rst !== 1'b1)
          report($sformatf("code%0d moved from %0d to %0d with fb_rst low", k, last_code[k],
                           code_out(k)));
        checks++;
        if (ana_en[k] === 1'b1 && last_ana_en[k] !== 1'b1 && fb_rst !== 1'b1)
          report($sformatf("ana_en[%0d] rose with fb_rst low", k));
      end
    end
    last_ana_en = ana_en;
    for (int k = 0; k < CHANNELS; k++)
      last_code[k] = code_out(k);
  end

  // timing against the documented figures, apart from the model
  task automatic expect_cycles(input string what, input int actual, input int expected);
    checks++;
    if (actual != expected)
      report($sformatf("%s took %0d cycles, expected %0d", what, actual, expected));
  endtask

  // stimulus
  int seed = 7;

  function automatic int pick(input int below);
    return $unsigned($random(seed)) % below;
  endfunction

  task automatic next_cycle(input int count = 1);
    repeat (count) begin
      @(posedge clk);
      #(DRIVE);
    end
  endtask

  task automatic go_off(input int cycles = LATENCY + 2);
    en = 1'b0;
    next_cycle(cycles);
  endtask

  task automatic wait_phase(input phase_t target, input int at_age, input int limit = 200);
    int waited = 0;
    while (!(phase == target && age >= at_age) && waited < limit) begin
      next_cycle();
      waited++;
    end
    if (waited == limit)
      report($sformatf("model never reached %s at age %0d", target.name(), at_age));
  endtask

  // new codes and enables, every channel's code different from the last
  task automatic write_codes(input logic [3:0] channels);
    ch_en = channels;
    alc0  = alc0 + 6'(1 + pick(63));
    alc1  = alc1 + 6'(1 + pick(63));
    alc2  = alc2 + 6'(1 + pick(63));
    alc3  = alc3 + 6'(1 + pick(63));
  endtask

  // One wake from off, timed on the outputs alone, with the codes and enables checked after READY.
  task automatic timed_wake(input logic [5:0] n_value, input logic [5:0] m_value,
                            input logic [3:0] channels);
    int cycle = 0;
    int ana_at = -1, hold_at = -1, release_at = -1, ready_at = -1;
    logic [5:0] written [CHANNELS];

    n = n_value;
    m = m_value;
    write_codes(channels);
    for (int k = 0; k < CHANNELS; k++)
      written[k] = alc_in(k);
    $sformat(test_case, "wake n %0d m %0d channels %b", n_value, m_value, channels);
    en = 1'b1;
    while (ready_at < 0 && cycle < 200) begin
      next_cycle();
      cycle++;
      if (fb_rst === 1'b1 && hold === 1'b1 && ana_en !== 4'b0000 && ana_at < 0) ana_at = cycle;
      if (hold === 1'b0 && hold_at < 0) hold_at = cycle;
      if (fb_rst === 1'b0 && release_at < 0) release_at = cycle;
      if (ready === 1'b1 && ready_at < 0) ready_at = cycle;
    end

    // A wake with every channel off has no ana_en edge to time from.
    if (channels != 4'b0000) begin
      expect_cycles("EN to ana_en", ana_at, LATENCY + 1);
      expect_cycles("hold clamp", hold_at - ana_at, HOLD_CYCLES);
      expect_cycles("feedback reset", release_at - ana_at, floor_at(n_value, MIN_RESET));
    end
    expect_cycles("release to ready", ready_at - release_at, floor_at(m_value, MIN_READY));
    checks++;
    if (ana_en !== channels)
      report($sformatf("ana_en is %b after READY, written %b", ana_en, channels));
    for (int k = 0; k < CHANNELS; k++) begin
      checks++;
      if (code_out(k) !== written[k])
        report($sformatf("code%0d is %0d after READY, written %0d", k, code_out(k), written[k]));
    end
    next_cycle(3);
    go_off();
  endtask

  // Codes and enables written in one phase of a wake, then carried through a RANGE restart, EN
  // low and the next wake.
  task automatic write_in(input phase_t target, input int at_age);
    $sformat(test_case, "codes written in %s at age %0d", target.name(), at_age);
    en = 1'b1;
    if (target == OFF)
      next_cycle(at_age);
    else
      wait_phase(target, at_age);
    write_codes(4'(pick(16)));
    wait_phase(AWAKE, 2);
    write_codes(4'(pick(16)));
    range_hi = ~range_hi;
    next_cycle(LATENCY + 1);
    write_codes(4'(pick(16)));
    wait_phase(AWAKE, 2);
    go_off();
    en = 1'b1;
    wait_phase(AWAKE, 2);
    go_off();
  endtask

  task automatic toggle_range_at(input phase_t target, input int at_age, input int extra);
    $sformat(test_case, "range change in %s at age %0d", target.name(), at_age);
    en = 1'b1;
    wait_phase(target, at_age);
    write_codes(4'(pick(16)));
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
    write_codes(4'(pick(16)));
    next_cycle(length);
    rst_n = 1'b1;
    next_cycle(LATENCY + 2);
  endtask

  localparam int EDGES = 8;
  logic [5:0] n_edges [EDGES] = '{6'd0, 6'd1, 6'd19, 6'd20, 6'd21, 6'd24, 6'd25, 6'd63};
  logic [5:0] m_edges [EDGES] = '{6'd0, 6'd1, 6'd33, 6'd34, 6'd35, 6'd36, 6'd38, 6'd63};

  phase_t states [4] = '{OFF, RESET, SETTLE, AWAKE};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    for (int i = 0; i < 6; i++) output_checks[i] = 0;
    wakes = 0;

    // power-up reset
    next_cycle(3);
    rst_n = 1'b1;
    next_cycle(4);

    // N and M at and below their floors, both ranges, every enable pattern in turn
    foreach (n_edges[i])
      foreach (m_edges[j]) begin
        range_hi = (i + j) % 2;
        timed_wake(n_edges[i], m_edges[j], 4'((i * EDGES + j) % 16));
      end

    // codes and enables written in every phase, the cycles around the wake edge included
    n = 6'd20;
    m = 6'd34;
    for (int at_age = 0; at_age <= LATENCY + 2; at_age++)
      write_in(OFF, at_age);
    for (int at_age = 0; at_age < MIN_RESET; at_age += 2)
      write_in(RESET, at_age);
    for (int at_age = 0; at_age < MIN_READY; at_age += 3)
      write_in(SETTLE, at_age);
    for (int at_age = 0; at_age < 5; at_age++)
      write_in(AWAKE, at_age);

    // every channel off through a wake and a restart
    test_case = "all channels off";
    write_codes(4'b0000);
    en = 1'b1;
    wait_phase(AWAKE, 2);
    range_hi = ~range_hi;
    wait_phase(AWAKE, 2);
    write_codes(4'b1111);
    range_hi = ~range_hi;
    wait_phase(AWAKE, 2);
    go_off();

    // RANGE changes while waking and while awake, new codes written with each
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
    write_codes(4'(pick(16)));
    range_hi = ~range_hi;
    next_cycle();
    range_hi = ~range_hi;
    next_cycle(70);
    go_off();

    // EN pulses shorter than the synchronizer, and glitches between two edges
    for (int width = 1; width <= SYNC_STAGES + 1; width++) begin
      $sformat(test_case, "EN pulse of %0d cycles", width);
      write_codes(4'(pick(16)));
      en = 1'b1;
      next_cycle(width);
      write_codes(4'(pick(16)));
      go_off(6);
    end
    test_case = "EN glitch between edges";
    write_codes(4'(pick(16)));
    en = 1'b1;
    #(200.0);
    en = 1'b0;
    next_cycle(6);
    test_case = "EN dropped in reset and in settle";
    en = 1'b1;
    wait_phase(RESET, 3);
    write_codes(4'(pick(16)));
    go_off(2);
    en = 1'b1;
    wait_phase(SETTLE, 2);
    write_codes(4'(pick(16)));
    go_off(2);
    test_case = "EN low for one cycle";
    en = 1'b1;
    wait_phase(AWAKE, 2);
    write_codes(4'(pick(16)));
    en = 1'b0;
    next_cycle();
    en = 1'b1;
    wait_phase(AWAKE, 2);
    go_off(6);

    // reset asserted in every phase
    foreach (states[s])
      for (int at_age = 0; at_age <= 2; at_age++) begin
        reset_in(states[s], at_age, 1 + at_age);
        wait_phase(AWAKE, 1);
        go_off();
      end

    // random stimulus, N and M changed only while off, codes and enables at any time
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
      if (pick(10) == 0)
        write_codes(4'(pick(16)));
      next_cycle();
    end
    rst_n = 1'b1;
    go_off();

    $display("checks per output: ana_en %0d, fb_rst %0d, rng_hi %0d, hold %0d, ready %0d, codes %0d",
             output_checks[0], output_checks[1], output_checks[2], output_checks[3],
             output_checks[4], output_checks[5]);
    $display("wakes and restarts latched by the model: %0d", wakes);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

endmodule
