// Decimator bench around the modulator model

`timescale 1ns / 1ps

module cic_tb;
  localparam real PERIOD = 100.0;
  localparam real PI = 3.14159265358979;
  localparam int WAIT = 32;
  localparam int FULL = 1 << 21;
  localparam int HISTORY = 1024;
  localparam int MESSAGES = 32;
  localparam int UNFORCED = 2;
  localparam int LIMIT = 20000;

  // Bench signals
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic osr32 = 1'b1;
  real  u = 0.0;
  logic model_up, model_dn;
  real  x1, x2, yhi, ylo;
  logic up, dn;
  logic signed [22:0] data;
  logic valid;

  // Input waveform
  real amplitude = 0.5;
  real offset = 0.0;
  real frequency = 3.1e3;
  int  cycle = 0;

  // Codes forced between model and decimator
  logic forcing = 1'b0;
  int   forced_code = 0;
  int   both_every = 0;
  logic both_high = 1'b0;

  sdm_model model (
    .clk, .pd, .osr32, .u, .replay(1'b0), .code_in(2'sb00),
    .up(model_up), .dn(model_dn), .x1, .x2, .yhi, .ylo
  );

  always_comb begin
    if (both_high) begin
      up = 1'b1;
      dn = 1'b1;
    end else if (forcing) begin
      up = forced_code > 0;
      dn = forced_code < 0;
    end else begin
      up = model_up;
      dn = model_dn;
    end
  end

  sdm_cic dut (.clk, .rst_n, .pd, .osr32, .up, .dn, .data, .valid);

  always #(PERIOD / 2) clk = ~clk;

  // Drive the input and the both-high cycles just after each edge
  always @(posedge clk) begin
    u <= offset + amplitude * $sin(2.0 * PI * frequency * PERIOD * 1e-9 * (cycle + 1));
    both_high <= both_every > 0 && (cycle + 1) % both_every == 2;
  end

  // Reference state
  int  weights128 [0:381];
  int  weights32 [0:93];
  int  codes [0:HISTORY-1];
  bit  live [0:HISTORY-1];
  bit  both [0:HISTORY-1];
  int  constant [0:HISTORY-1];      // forced code, or UNFORCED
  int  since_release = 0;
  int  ratio = 32;
  bit  expect_valid = 0;
  int  last_since = 0;
  bit  last_quiet = 1;
  int  last_ratio = 32;
  bit  first_pending = 0;
  int  previous_strobe = 0;
  bit  valid_before = 0;

  // Failure counters, one per check
  int checked_word = 0, failed_word = 0;
  int checked_window = 0, failed_window = 0;
  int checked_timing = 0, failed_timing = 0;
  int checked_quiet = 0, failed_quiet = 0;
  int checked_first128 = 0, checked_first32 = 0, failed_first = 0;
  int checked_spacing128 = 0, checked_spacing32 = 0, failed_spacing = 0;
  int checked_width = 0, failed_width = 0;
  int checked_constant [0:5];
  int failed_constant = 0;
  int checked_both128 = 0, checked_both32 = 0;
  int checked_reset = 0, failed_reset = 0;
  int failed_coverage = 0;
  int messages = 0;

  // Count the ways three boxcars of length r add up to k
  function automatic int triangle(input int n);
    return n < 0 ? 0 : (n + 1) * (n + 2) / 2;
  endfunction

  function automatic int boxcar3(input int r, input int k);
    return triangle(k) - 3 * triangle(k - r) + 3 * triangle(k - 2 * r);
  endfunction

  initial begin
    for (int i = 0; i < 6; i++) checked_constant[i] = 0;
    for (int k = 0; k < 382; k++) weights128[k] = boxcar3(128, k);
    for (int k = 0; k < 94; k++) weights32[k] = boxcar3(32, k);
  end

  function automatic void report(input string text);
    if (messages < MESSAGES)
      $display("  fail at edge %0d: %s", cycle, text);
    messages++;
  endfunction

  function automatic int weight(input int r, input int k);
    return r == 32 ? weights32[k] : weights128[k];
  endfunction

  // Check the word raised by the previous edge against its window
  function automatic void check_word(input int end_edge, input int r);
    int expected, first_constant;
    bit reaches_back, all_constant, any_both;
    expected = 0;
    reaches_back = 0;
    all_constant = 1;
    any_both = 0;
    first_constant = constant[end_edge % HISTORY];
    for (int k = 0; k < 3 * r - 2; k++) begin
      int slot = (end_edge - k) % HISTORY;
      if (end_edge - k < 1 || !live[slot]) begin
        reaches_back = 1;
      end else begin
        expected += weight(r, k) * codes[slot];
        any_both |= both[slot];
        if (constant[slot] != first_constant) all_constant = 0;
      end
    end
    if (r == 32) expected *= 64;

    checked_window++;
    if (reaches_back) begin
      failed_window++;
      report("word's window reaches into power-down or the wait");
      return;
    end

    checked_word++;
    if ($isunknown(data) || int'(data) != expected) begin
      failed_word++;
      report($sformatf("word %0d, sinc3 sum %0d, ratio %0d", data, expected, r));
    end

    if (any_both) begin
      if (r == 32) checked_both32++;
      else checked_both128++;
    end

    if (all_constant && first_constant != UNFORCED) begin
      checked_constant[(r == 32 ? 3 : 0) + first_constant + 1]++;
      if (int'(data) != first_constant * FULL || $isunknown(data)) begin
        failed_constant++;
        report($sformatf("constant code %0d gives %0d", first_constant, data));
      end
    end
  endfunction

  // Judge what the previous edge raised
  function automatic void check_outputs();
    bit wanted;
    wanted = expect_valid && rst_n;

    checked_timing++;
    if (valid !== wanted) begin
      failed_timing++;
      report($sformatf("valid %b, expected %b (%0d edges after release, ratio %0d)",
                       valid, wanted, last_since, last_ratio));
    end

    if (!rst_n) begin
      checked_reset++;
      if (valid !== 1'b0) begin
        failed_reset++;
        report("valid high in reset");
      end
    end

    if (valid === 1'b1) begin
      checked_quiet++;
      if (last_quiet) begin
        failed_quiet++;
        report("valid raised in power-down or the wait");
      end

      if (valid_before) begin
        failed_width++;
        report("valid high on two edges in a row");
      end

      if (first_pending) begin
        first_pending = 0;
        if (last_ratio == 32) checked_first32++;
        else checked_first128++;
        if (last_since != WAIT + 3 * last_ratio) begin
          failed_first++;
          report($sformatf("first valid %0d edges after release, designed %0d",
                           last_since, WAIT + 3 * last_ratio));
        end
      end else if (previous_strobe > 0) begin
        if (last_ratio == 32) checked_spacing32++;
        else checked_spacing128++;
        if (last_since - previous_strobe != last_ratio) begin
          failed_spacing++;
          report($sformatf("strobes %0d edges apart at ratio %0d", last_since - previous_strobe, last_ratio));
        end
      end
      previous_strobe = last_since;

      check_word(cycle, last_ratio);
    end else if (first_pending && last_since > WAIT + 3 * last_ratio) begin
      first_pending = 0;
      failed_first++;
      report($sformatf("no valid by %0d edges after release", last_since));
    end

    valid_before = valid === 1'b1;
  endfunction

  // Record this edge's inputs and what it must raise
  function automatic void record_edge();
    int slot;
    cycle++;
    slot = cycle % HISTORY;

    if (!rst_n || pd) begin
      since_release = 0;
      first_pending = 0;
      previous_strobe = 0;
    end else begin
      since_release++;
    end
    if (since_release == 1) first_pending = 1;
    if (since_release == WAIT) ratio = osr32 ? 32 : 128;

    codes[slot] = (up && !dn) ? 1 : (dn && !up) ? -1 : 0;
    live[slot] = since_release > WAIT;
    both[slot] = up && dn;
    constant[slot] = (forcing && !both_high) ? forced_code : UNFORCED;

    expect_valid = since_release >= WAIT + 3 * ratio && (since_release - WAIT) % ratio == 0;
    last_since = since_release;
    last_quiet = since_release <= WAIT;
    last_ratio = ratio;
  endfunction

  // Sample every output before the edge updates it
  always @(posedge clk) begin
    if (cycle > 0) check_outputs();
    record_edge();
  end

  // Stop a run that never reaches its end, without the finished line
  always @(posedge clk) begin
    if (cycle > LIMIT) begin
      $display("stopped at edge %0d before the scenarios ended", cycle);
      $finish;
    end
  end

  // Measure each valid pulse in time
  realtime rise_time;
  bit rising = 0;
  always @(valid) begin
    if (valid === 1'b1) begin
      rise_time = $realtime;
      rising = 1;
    end else if (rising) begin
      rising = 0;
      if (rst_n) begin
        checked_width++;
        if ($realtime - rise_time != PERIOD) begin
          failed_width++;
          report($sformatf("valid pulse %0.1f ns wide", $realtime - rise_time));
        end
      end
    end
  end

  // Stimulus steps
  task automatic run(input int edges);
    repeat (edges) @(posedge clk);
  endtask

  task automatic power_down(input int edges, input logic mode);
    pd <= 1'b1;
    #(PERIOD / 2) osr32 = mode;
    @(posedge clk);
    run(edges - 1);
    pd <= 1'b0;
  endtask

  // Return one step after the edge that raises valid
  task automatic wait_strobe(input int edges);
    repeat (edges) begin
      @(posedge clk);
      #1;
      if (valid === 1'b1) return;
    end
    failed_coverage++;
    report($sformatf("no strobe to power down on within %0d edges", edges));
  endtask

  task automatic sine(input real level, input real hertz);
    amplitude = level;
    frequency = hertz;
    offset = 0.0;
  endtask

  task automatic steady(input real level);
    amplitude = 0.0;
    offset = level;
  endtask

  function automatic int settled(input int r, input int words);
    return WAIT + 3 * r + words * r;
  endfunction

  task automatic constant_run(input logic mode, input int code);
    int r = mode ? 32 : 128;
    $display("constant code %0d, OSR %0d", code, r);
    @(posedge clk);
    power_down(2, mode);
    forcing <= 1'b1;
    forced_code <= code;
    run(settled(r, 3));
    forcing <= 1'b0;
  endtask

  // Scenarios
  initial begin
    $display("cic bench: reset released with pd low and osr32 high");
    sine(0.5, 11e3);
    run(4);
    #(PERIOD / 2) rst_n = 1'b1;
    run(settled(32, 10));

    $display("long power-down, OSR 32 to 128, sine");
    @(posedge clk);
    power_down(200, 1'b0);
    sine(0.5, 3.1e3);
    run(settled(128, 16));

    $display("one-cycle power-down, OSR 128 kept");
    @(posedge clk);
    power_down(1, 1'b0);
    run(settled(128, 4) - 7);

    $display("three-cycle power-down, OSR 128 to 32");
    @(posedge clk);
    power_down(3, 1'b1);
    sine(0.5, 11e3);
    run(settled(32, 20) + 5);

    $display("one-cycle power-down, OSR 32 to 128");
    @(posedge clk);
    power_down(1, 1'b0);
    run(settled(128, 5) + 11);

    $display("power-down again in the wait, osr32 changed in the wait");
    @(posedge clk);
    power_down(5, 1'b1);
    run(10);
    power_down(2, 1'b1);
    run(20);
    osr32 <= 1'b0;
    run(settled(128, 4) - 30);

    // Raise pd in the cycle that shows valid. The decimator samples pd on the edge like its other
    // inputs, so this word was finished before power-down and valid must still last its cycle.
    $display("power-down on the strobe cycle, OSR 128 to 32");
    wait_strobe(2 * 128);
    power_down(4, 1'b1);
    run(settled(32, 4));

    $display("power-down one edge before the first strobe");
    @(posedge clk);
    power_down(6, 1'b0);
    run(WAIT + 3 * 128 - 1);
    power_down(3, 1'b0);
    steady(0.3);
    run(settled(128, 8));

    $display("OSR 32, DC input, osr32 toggled while running");
    @(posedge clk);
    power_down(8, 1'b1);
    steady(-0.45);
    run(settled(32, 6));
    osr32 <= 1'b0;
    run(5 * 32);
    osr32 <= 1'b1;

    $display("constant codes in both modes");
    constant_run(1'b0, 1);
    constant_run(1'b0, 0);
    constant_run(1'b0, -1);
    constant_run(1'b1, 1);
    constant_run(1'b1, 0);
    constant_run(1'b1, -1);

    $display("constant code from mid-run, OSR 32");
    @(posedge clk);
    power_down(2, 1'b1);
    sine(0.5, 11e3);
    run(settled(32, 3) + 13);
    forcing <= 1'b1;
    forced_code <= -1;
    run(6 * 32);
    forcing <= 1'b0;
    run(4 * 32);

    $display("up and dn both high, OSR 32");
    both_every <= 3;
    run(8 * 32);

    $display("up and dn both high, OSR 128");
    @(posedge clk);
    power_down(4, 1'b0);
    both_every <= 5;
    sine(0.5, 3.1e3);
    run(settled(128, 6));
    both_every <= 0;

    $display("reset asserted mid-run with pd low, released with osr32 high");
    osr32 <= 1'b1;
    run(40);
    #(PERIOD / 2) rst_n = 1'b0;
    run(3);
    #(PERIOD / 2) rst_n = 1'b1;
    sine(0.5, 11e3);
    run(settled(32, 6));

    summarize();
  end

  // Checks that saw too little count as failed
  task automatic need(input string name, input int count, input int least);
    $display("  %-40s %0d", name, count);
    if (count < least) begin
      failed_coverage++;
      $display("  fail: %s, %0d checked, at least %0d needed", name, count, least);
    end
  endtask

  task automatic summarize();
    int failures;
    @(posedge clk);
    @(negedge clk);
    $display("checked:");
    need("words against the sinc3 sum", checked_word, 100);
    need("word windows", checked_window, 100);
    need("edges for valid timing", checked_timing, 10000);
    need("strobes outside power-down and wait", checked_quiet, 100);
    need("first strobes, OSR 128", checked_first128, 4);
    need("first strobes, OSR 32", checked_first32, 4);
    need("strobe spacings, OSR 128", checked_spacing128, 20);
    need("strobe spacings, OSR 32", checked_spacing32, 20);
    need("valid pulse widths", checked_width, 100);
    need("edges in reset", checked_reset, 3);
    need("constant +1 words, OSR 128", checked_constant[2], 2);
    need("constant 0 words, OSR 128", checked_constant[1], 2);
    need("constant -1 words, OSR 128", checked_constant[0], 2);
    need("constant +1 words, OSR 32", checked_constant[5], 2);
    need("constant 0 words, OSR 32", checked_constant[4], 2);
    need("constant -1 words, OSR 32", checked_constant[3], 2);
    need("words with up and dn both high, OSR 128", checked_both128, 2);
    need("words with up and dn both high, OSR 32", checked_both32, 2);

    $display("failed:");
    $display("  word value %0d, window %0d, valid timing %0d, valid in pd or wait %0d",
             failed_word, failed_window, failed_timing, failed_quiet);
    $display("  first strobe %0d, spacing %0d, width %0d, constant %0d, reset %0d, too few %0d",
             failed_first, failed_spacing, failed_width, failed_constant, failed_reset, failed_coverage);
    failures = failed_word + failed_window + failed_timing + failed_quiet + failed_first
             + failed_spacing + failed_width + failed_constant + failed_reset + failed_coverage;
    $display("designed first strobe: edge %0d after release at OSR 128, edge %0d at OSR 32",
             WAIT + 3 * 128, WAIT + 3 * 32);
    $display("failures = %0d", failures);
    $display("cic bench finished after %0d edges", cycle);
    $finish;
  endtask
endmodule
