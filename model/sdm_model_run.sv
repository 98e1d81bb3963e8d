// Modulator model run

`timescale 1ns / 1ps

module sdm_model_run;

  logic              clk = 1'b0;
  logic              pd = 1'b1;
  logic              osr32 = 1'b0;
  real               u = 0.0;
  logic              replay = 1'b0;
  logic signed [1:0] code_in = 2'sd0;
  logic              up, dn;
  real               x1, x2, yhi, ylo;
  real               x1_in = 0.0, x2_in = 0.0;

  sdm_model model (.*);

  typedef enum {SINE, DC, REPLAY, RECORDED} stimulus_kind;

  string        out_path, stimulus, replay_path;
  stimulus_kind kind;
  integer       cycles, release_cycles, osr32_value, signal_bin;
  real    amplitude;
  real    replay_inputs [$];
  integer replay_codes [$];
  real    replay_x1 [$];
  real    replay_x2 [$];

  // Settings that every stimulus needs
  function automatic void read_common();
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "sdm_model_run: no +out=PATH given");
    if (!$value$plusargs("stimulus=%s", stimulus))
      $fatal(1, "sdm_model_run: no +stimulus=sine|dc|replay|recorded given");
    if (!$value$plusargs("osr32=%d", osr32_value) || (osr32_value != 0 && osr32_value != 1))
      $fatal(1, "sdm_model_run: +osr32=0|1 missing or not 0 or 1");
    if (!$value$plusargs("release=%d", release_cycles) || release_cycles < 0)
      $fatal(1, "sdm_model_run: +release=M missing or negative");
  endfunction

  // Replayed inputs and codes
  function automatic void read_replay(string path);
    integer fd, number, code, count;
    string  line, extra;
    real    value, state1, state2;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "sdm_model_run: cannot open %s", path);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      count = $sscanf(line, "%f %d %f %f %s", value, code, state1, state2, extra);
      if (count != 4 || code < -1 || code > 1)
        $fatal(1, "sdm_model_run: %s line %0d is not 'u code x1 x2': %s", path, number, line);
      replay_inputs.push_back(value);
      replay_codes.push_back(code);
      replay_x1.push_back(state1);
      replay_x2.push_back(state2);
    end
    $fclose(fd);
    if (number == 0)
      $fatal(1, "sdm_model_run: %s holds no cycles", path);
  endfunction

  // Input of cycle n
  function automatic real input_at(integer n);
    longint phase;
    case (kind)
      SINE: begin
        phase = (longint'(signal_bin) * n) % cycles;
        return amplitude * $sin(2.0 * 3.14159265358979323846 * phase / cycles);
      end
      DC:      return amplitude;
      default: return replay_inputs[n];
    endcase
  endfunction

  // One clock period
  task automatic tick();
    #50 clk = 1'b1;
    #50 clk = 1'b0;
  endtask

  initial begin : run
    integer fd;

    // Read the settings
    read_common();
    if (stimulus == "sine") begin
      kind = SINE;
      if (!$value$plusargs("amplitude=%f", amplitude))
        $fatal(1, "sdm_model_run: no +amplitude=FS given");
      if (!$value$plusargs("bin=%d", signal_bin) || signal_bin < 1)
        $fatal(1, "sdm_model_run: +bin=K missing or below 1");
      if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
        $fatal(1, "sdm_model_run: +cycles=N missing or below 1");
    end else if (stimulus == "dc") begin
      kind = DC;
      if (!$value$plusargs("amplitude=%f", amplitude))
        $fatal(1, "sdm_model_run: no +amplitude=FS given");
      if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
        $fatal(1, "sdm_model_run: +cycles=N missing or below 1");
    end else if (stimulus == "replay" || stimulus == "recorded") begin
      // a recorded input takes the file's inputs and ignores its codes
      kind = (stimulus == "replay") ? REPLAY : RECORDED;
      if (!$value$plusargs("replay_in=%s", replay_path))
        $fatal(1, "sdm_model_run: no +replay_in=PATH given");
      read_replay(replay_path);
      cycles = replay_inputs.size();
    end else
      $fatal(1, "sdm_model_run: unknown stimulus '%s'", stimulus);
    fd = $fopen(out_path, "w");
    if (fd == 0)
      $fatal(1, "sdm_model_run: cannot write %s", out_path);
    $display("sdm_model_run: %s stimulus, osr32 = %0d, %0d cycles after %0d in power-down",
             stimulus, osr32_value, cycles, release_cycles);

    // Hold power-down
    osr32 = osr32_value[0];
    replay = (kind == REPLAY);
    repeat (release_cycles) tick();

    // Run and record every cycle
    #10 pd = 1'b0;
    for (integer n = 0; n < cycles; n++) begin
      u = input_at(n);
      if (replay) begin
        code_in = replay_codes[n];
        x1_in = replay_x1[n];
        x2_in = replay_x2[n];
      end
      tick();
      $fdisplay(fd, "%.17g %0d %.17g %.17g %.17g %.17g", u, integer'(up) - integer'(dn), x1, x2, yhi, ylo);
      if ((n + 1) % 65536 == 0 && n + 1 < cycles)
        $display("sdm_model_run: %0d cycles", n + 1);
    end
    $fclose(fd);
    $display("sdm_model_run: finished, %0d cycles written to %s", cycles, out_path);
    $finish;
  end

endmodule
