`timescale 1ns/1ps

module dds_front_tb;

  localparam int CFG_PERIOD = 16;       // clk periods in one cfg_clk period
  localparam int LATENCY = 7;           // clk edges from the cfg_clk edge to the new word
  localparam int RELEASE = 20;
  localparam int FIRST_LOAD = 64;
  localparam int PHASE_STEP = 160;

  // cfg_flag follows cfg_clk by about 0.5 ns, so cfg_clk rises a quarter period after clk to let
  // the flag settle well ahead of the next clk edge at gate level too.
  localparam int STEADY_PHASE = 25;
  localparam int DEPTH = 8192;
  localparam real SAMPLE = 0.8;         // clk periods after the rising edge
  localparam real ASSERT = 0.05;        // rst_n falls this many clk periods after the rising edge
  localparam logic [9:0] UNREAD = 10'h3ff;

  logic       clk;
  logic       rst_n;
  logic       cfg_clk;
  logic [8:0] cfg_fcw;
  logic       cfg_mode;
  logic       cfg_load;
  wire  [7:0] triangle;
  wire        mode;

  dds_front dut (
    .clk(clk), .rst_n(rst_n), .cfg_clk(cfg_clk), .cfg_fcw(cfg_fcw), .cfg_mode(cfg_mode),
    .cfg_load(cfg_load), .triangle(triangle), .mode(mode)
  );

  real        period;
  real        cfg_phase;                // cfg_clk edge after clk edge 15 of each 16, in clk periods
  string      test;
  int         load_edge[$];             // cfg_clk edge, counted in clk periods of elapsed time
  logic [8:0] load_word[$];
  logic       load_mode[$];
  int         reset_asserted[$];
  int         reset_released[$];
  int         reset_phase[$];           // cfg_clk edge after clk edge 15 of each 16, in hundredths of a clk period
  int         stop_cycle;               // clk stops after this edge
  int         stop_gap;                 // for this many clk periods, a multiple of CFG_PERIOD
  int         length;
  int         loads_sent;
  int         errors;
  logic [9:0] expected[DEPTH];

  // SCHEDULES
  //
  // model/dds_front.py holds the same schedules and writes their expected words.

  task automatic add_reset(int asserted, int released, int phase);
    reset_asserted.push_back(asserted);
    reset_released.push_back(released);
    reset_phase.push_back(phase);
  endtask

  task automatic add_load(int edge_index, logic [8:0] word, logic word_mode);
    load_edge.push_back(edge_index);
    load_word.push_back(word);
    load_mode.push_back(word_mode);
  endtask

  task automatic build_increments();
    int cycle = FIRST_LOAD;
    add_reset(0, RELEASE, STEADY_PHASE);
    for (int step = 1; step <= 16; step++) begin
      add_load(cycle, 9'(step), 1'(step % 2));
      cycle += 512 / (step & -step);
    end
    length = cycle + LATENCY;
  endtask

  task automatic build_words();
    logic [8:0] words[20] = '{9'd32, 9'd64, 9'd128, 9'd256, 9'd511, 9'h0a5, 9'h0a5, 9'h15a, 9'h1c3, 9'h03c,
                              9'h101, 9'h0ff, 9'h000, 9'h1e7, 9'h080, 9'h100, 9'h155, 9'h0f0, 9'h00f, 9'h1ff};
    logic modes[20] = '{0, 1, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1, 1};
    int held[20] = '{2, 2, 2, 2, 2, 1, 1, 2, 1, 3, 1, 2, 1, 2, 1, 1, 2, 1, 1, 2};
    int cycle = FIRST_LOAD;
    add_reset(0, RELEASE, STEADY_PHASE);
    for (int i = 0; i < 20; i++) begin
      add_load(cycle, words[i], modes[i]);
      cycle += held[i] * CFG_PERIOD;
    end
    length = cycle + LATENCY;
  endtask

  task automatic build_reset();
    add_reset(0, RELEASE, STEADY_PHASE);
    add_load(64, 9'h0b7, 1'b1);
    add_load(96, 9'h13c, 1'b0);
    add_load(128, 9'h1e9, 1'b1);
    add_reset(200, 224, STEADY_PHASE);
    add_load(256, 9'h1f0, 1'b1);
    add_load(320, 9'h0c6, 1'b0);
    add_load(400, 9'h1ab, 1'b1);
    add_reset(400, 410, STEADY_PHASE);
    add_load(480, 9'h05d, 1'b1);
    length = 560;
  endtask

  // clk stops in reset, and rst_n rises and a word is written while it is stopped. Loads are given by
  // cfg_clk edge, which after the stop is the cycle plus the gap.
  task automatic build_clock_stop();
    add_reset(0, RELEASE, STEADY_PHASE);
    add_load(64, 9'h0b7, 1'b1);
    add_load(96, 9'h13c, 1'b0);
    add_reset(200, 210, STEADY_PHASE);
    stop_cycle = 210;
    stop_gap = 5 * CFG_PERIOD;
    add_load(256, 9'h0d3, 1'b1);
    add_load(240 + stop_gap, 9'h152, 1'b0);
    length = 300;
  endtask

  task automatic build_phases();
    logic [8:0] words[10] = '{9'h0a3, 9'h15c, 9'h1f1, 9'h02e, 9'h0d7, 9'h168, 9'h119, 9'h0b4, 9'h04b, 9'h1e2};
    for (int step = 0; step < 10; step++) begin
      add_reset(step * PHASE_STEP, step * PHASE_STEP + RELEASE, 10 * step + 5);
      add_load(step * PHASE_STEP + FIRST_LOAD, words[step], 1'(step % 2));
    end
    length = 10 * PHASE_STEP;
  endtask

  // CLOCKS

  function automatic real edge_time(int n);
    return (n + 0.5 + (stop_cycle >= 0 && n > stop_cycle ? stop_gap : 0)) * period;
  endfunction

  task automatic drive_clk();
    for (int n = 0; ; n++) begin
      #(edge_time(n) - $realtime);
      clk = 1'b1;
      #(period / 2);
      clk = 1'b0;
    end
  endtask

  // Idle cfg_fcw and cfg_mode are the held values inverted, so a load taken without cfg_load changes the output.
  task automatic drive_cfg();
    int next = 0;
    logic [8:0] held = 9'd0;
    logic held_mode = 1'b0;
    cfg_clk = 1'b0;
    for (int k = CFG_PERIOD; ; k += CFG_PERIOD) begin
      if (next < load_edge.size() && load_edge[next] == k) begin
        cfg_load = 1'b1;
        held = load_word[next];
        held_mode = load_mode[next];
        cfg_fcw = held;
        cfg_mode = held_mode;
        next++;
        loads_sent = next;
      end else begin
        cfg_load = 1'b0;
        cfg_fcw = ~held;
        cfg_mode = ~held_mode;
      end
      #((k - 0.5 + cfg_phase) * period - $realtime);
      cfg_clk = 1'b1;
      #(CFG_PERIOD / 2 * period);
      cfg_clk = 1'b0;
    end
  endtask

  // The cfg_clk phase changes while rst_n is low, and the cfg_clk edge after it takes the new phase.
  // rst_n falls just after the clk edge, because with the routed delays the clear takes about 0.74 ns from
  // rst_n through RSTSYNC_X1, the reset tree and a flop's RN to the outputs.
  task automatic drive_reset();
    foreach (reset_asserted[i]) begin
      #(edge_time(reset_asserted[i]) + ASSERT * period - $realtime);
      rst_n = 1'b0;
      cfg_phase = reset_phase[i] / 100.0;
      #(edge_time(reset_released[i]) + period / 2 - $realtime);
      rst_n = 1'b1;
    end
  endtask

  // CHECK
  //
  // Only the phases run may take a load one cycle late. The first word of
  // each of its loads is not zero, so a zero there means the late cycle.
  // Loads that reset drops show no word, and their expected word is zero.

  task automatic check();
    int shift = 0;
    logic late_load = 1'b0;
    int reset_next = 0;
    int load_next = 0;
    logic [9:0] seen;
    logic [9:0] want;
    for (int n = 0; n < length; n++) begin
      #(edge_time(n) + SAMPLE * period - $realtime);
      seen = {1'b0, mode, triangle};

      if (reset_next < reset_asserted.size() && reset_asserted[reset_next] == n) begin
        shift = 0;
        reset_next++;
      end

      if (test == "phases" && load_next < load_edge.size() && load_edge[load_next] + LATENCY - 1 == n) begin
        late_load = seen == 10'd0 && expected[n] != 10'd0;
        if (!late_load)
          $display("cfg_clk %.2f clk periods after clk: latency %0d", cfg_phase, LATENCY);
        shift = late_load;
        load_next++;
      end else if (late_load) begin
        if (seen != 10'd0)
          $display("cfg_clk %.2f clk periods after clk: latency %0d", cfg_phase, LATENCY + 1);
        late_load = 0;
      end

      want = expected[n - shift];
      if (seen !== want) begin
        errors++;
        if (errors <= 10)
          $display("BENCH FAIL cycle %0d: mode %b triangle %0d, expected mode %b triangle %0d",
                   n, seen[8], seen[7:0], want[8], want[7:0]);
      end
    end
  endtask

  // RUN

  initial begin
    string path;
    rst_n = 1'b0;
    clk = 1'b0;
    cfg_clk = 1'b0;
    cfg_load = 1'b0;
    cfg_fcw = 9'd0;
    cfg_mode = 1'b0;
    cfg_phase = STEADY_PHASE / 100.0;
    errors = 0;
    loads_sent = 0;
    stop_cycle = -1;
    stop_gap = 0;
    length = 0;

    if (!$value$plusargs("period_ns=%f", period))
      period = 1.25;
    if (!$value$plusargs("test=%s", test))
      test = "";
    if (test == "increments")
      build_increments();
    else if (test == "words")
      build_words();
    else if (test == "reset")
      build_reset();
    else if (test == "phases")
      build_phases();
    else if (test == "clock_stop")
      build_clock_stop();
    else begin
      $display("BENCH FAIL unknown test '%s'", test);
      $finish;
    end

    foreach (expected[i])
      expected[i] = UNREAD;
    path = {"tests/cases/dds_front/", test, ".hex"};
    $readmemh(path, expected);
    if (length > DEPTH || expected[length - 1] == UNREAD || (length < DEPTH && expected[length] != UNREAD)) begin
      $display("BENCH FAIL %s does not hold %0d words", path, length);
      $finish;
    end

    fork
      drive_clk();
      drive_cfg();
      drive_reset();
    join_none
    fork
      check();
      begin
        #(edge_time(length + 100));
        $display("BENCH FAIL watchdog at %0t", $time);
      end
    join_any

    if (loads_sent != load_edge.size()) begin
      $display("BENCH FAIL %0d of %0d loads sent", loads_sent, load_edge.size());
      errors++;
    end
    if (errors == 0 && $realtime < edge_time(length + 100))
      $display("BENCH PASS");
    else
      $display("BENCH FAIL %0d mismatches", errors);
    $finish;
  end

endmodule
