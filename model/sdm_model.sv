// Real-number modulator model

`timescale 1ns / 1ps

module sdm_model (
  input  logic              clk,
  input  logic              pd,
  input  logic              osr32,
  input  real               u,         // full-scale units
  input  logic              replay,
  input  logic signed [1:0] code_in,
  input  real               x1_in,     // replay: the states before this cycle's decision
  input  real               x2_in,
  output logic              up,        // own decision, also during replay
  output logic              dn,
  output real               x1,        // full-scale units, after this cycle's update
  output real               x2,
  output real               yhi,       // summer outputs of this cycle's decision
  output real               ylo
);

  // Parameter names
  string names [32] = '{
    "full_scale", "a1", "a1dac", "g32", "g128", "leak1", "leak2", "a2",
    "w1hi", "w2hi", "thhi", "w1lo", "w2lo", "thlo",
    "slew1", "tau1", "slew2", "tau2", "transfer_ns",
    "vcm", "cm1_start", "cm1_ratio", "cm2_start", "cm2_ratio",
    "swing1_high", "swing1_low", "swing2_high", "swing2_low",
    "noise128", "noise32", "seed", "reset_cycles"
  };
  real values [32];
  bit  given [32];

  real full_scale, a1, a1dac, g32, g128, leak1, leak2, a2;
  real w1hi, w2hi, thhi, w1lo, w2lo, thlo;
  real slew1, tau1, slew2, tau2, transfer_ns;
  real vcm, cm1_start, cm1_ratio, cm2_start, cm2_ratio;
  real swing1_high, swing1_low, swing2_high, swing2_low;
  real noise128, noise32;
  integer seed;
  integer reset_cycles;

  // Loop state
  real state1 = 0.0, state2 = 0.0;
  real cm1, cm2;
  bit  running = 0;
  integer since_release = 0;

  // Parameter lookup
  function automatic integer index_of(string name);
    foreach (names[i])
      if (names[i] == name)
        return i;
    return -1;
  endfunction

  function automatic real value_of(string name);
    return values[index_of(name)];
  endfunction

  // Step left unsettled after one transfer
  function automatic real unsettled(real d, real slew, real tau);
    real dv, ts, e;
    dv = (d < 0.0 ? -d : d) * full_scale;
    if (dv <= slew * tau)
      e = dv * $exp(-transfer_ns / tau);
    else begin
      ts = (dv - slew * tau) / slew;
      e = (ts < transfer_ns) ? slew * tau * $exp(-(transfer_ns - ts) / tau) : dv - slew * transfer_ns;
    end
    return (d < 0.0 ? -e : e) / full_scale;
  endfunction

  // State limit of one OTA
  function automatic real state_limit(real cm, real swing_high, real swing_low);
    real room;
    room = (swing_high - cm < cm - swing_low) ? swing_high - cm : cm - swing_low;
    return (room > 0.0) ? 2.0 * room / full_scale : 0.0;
  endfunction

  function automatic real clip(real x, real limit);
    return (x > limit) ? limit : (x < -limit) ? -limit : x;
  endfunction

  // Read parameters
  initial begin : read_parameters
    string path, line, name, text, extra;
    integer fd, count, number, index;
    real value;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "sdm_model: no +model_params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "sdm_model: cannot open %s", path);

    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;

      // Drop the comment
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end

      // Split name and value
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count <= 0)
        continue;
      if (count != 2)
        $fatal(1, "sdm_model: %s line %0d is not 'name value': %s", path, number, line);
      if ($sscanf(text, "%f%s", value, extra) != 1)
        $fatal(1, "sdm_model: %s line %0d: cannot read '%s' as a number", path, number, text);

      // Accept known names once
      index = index_of(name);
      if (index < 0)
        $fatal(1, "sdm_model: %s line %0d: unknown parameter %s", path, number, name);
      if (given[index])
        $fatal(1, "sdm_model: %s line %0d: %s is given twice", path, number, name);
      values[index] = value;
      given[index] = 1;
    end
    $fclose(fd);

    // Check that every name is present
    foreach (names[i])
      if (!given[i])
        $fatal(1, "sdm_model: %s has no value for %s", path, names[i]);

    // Name the values
    full_scale  = value_of("full_scale");
    a1          = value_of("a1");
    a1dac       = value_of("a1dac");
    g32         = value_of("g32");
    g128        = value_of("g128");
    leak1       = value_of("leak1");
    leak2       = value_of("leak2");
    a2          = value_of("a2");
    w1hi        = value_of("w1hi");
    w2hi        = value_of("w2hi");
    thhi        = value_of("thhi");
    w1lo        = value_of("w1lo");
    w2lo        = value_of("w2lo");
    thlo        = value_of("thlo");
    slew1       = value_of("slew1");
    tau1        = value_of("tau1");
    slew2       = value_of("slew2");
    tau2        = value_of("tau2");
    transfer_ns = value_of("transfer_ns");
    vcm         = value_of("vcm");
    cm1_start   = value_of("cm1_start");
    cm1_ratio   = value_of("cm1_ratio");
    cm2_start   = value_of("cm2_start");
    cm2_ratio   = value_of("cm2_ratio");
    swing1_high = value_of("swing1_high");
    swing1_low  = value_of("swing1_low");
    swing2_high = value_of("swing2_high");
    swing2_low  = value_of("swing2_low");
    noise128    = value_of("noise128");
    noise32     = value_of("noise32");
    seed        = $rtoi(value_of("seed"));
    reset_cycles = $rtoi(value_of("reset_cycles"));

    // Reject values the equations cannot use
    if (full_scale <= 0.0 || transfer_ns <= 0.0)
      $fatal(1, "sdm_model: full_scale and transfer_ns must be positive");
    if (slew1 <= 0.0 || tau1 <= 0.0 || slew2 <= 0.0 || tau2 <= 0.0)
      $fatal(1, "sdm_model: slew and tau of both OTAs must be positive");
    if (noise128 < 0.0 || noise32 < 0.0)
      $fatal(1, "sdm_model: noise sigmas must not be negative");
    if (value_of("seed") != seed)
      $fatal(1, "sdm_model: seed %g is not an integer", value_of("seed"));
    if (value_of("reset_cycles") != reset_cycles || reset_cycles < 0)
      $fatal(1, "sdm_model: reset_cycles %g is not a count", value_of("reset_cycles"));
  end

  // Outputs while in power-down or in the reset window: no code, integrators at zero
  task clear_outputs;
    up  <= 1'b0;
    dn  <= 1'b0;
    x1  <= 0.0;
    x2  <= 0.0;
    yhi <= 0.0;
    ylo <= 0.0;
  endtask

  // One modulator cycle
  always @(posedge clk or posedge pd) begin : cycle
    real y_upper, y_lower, g, sigma, n1, d1, d2, next1, next2;
    integer v;

    if (pd) begin
      state1 = 0.0;
      state2 = 0.0;
      running = 0;
      since_release = 0;
      clear_outputs;
    end else begin

      // Start the common modes at the release
      if (!running) begin
        cm1 = cm1_start;
        cm2 = cm2_start;
        running = 1;
      end
      since_release = since_release + 1;
    end

    // Hold the integrators in reset for the first cycles after the release
    if (!pd && since_release <= reset_cycles) begin
      clear_outputs;
      cm1 = vcm + cm1_ratio * (cm1 - vcm);
      cm2 = vcm + cm2_ratio * (cm2 - vcm);
    end else if (!pd) begin

      // Take the recorded states, so that a replay predicts one cycle at a time
      if (replay) begin
        state1 = x1_in;
        state2 = x2_in;
      end

      // Decide
      y_upper = u + w1hi * state1 + w2hi * state2 - thhi;
      y_lower = u + w1lo * state1 + w2lo * state2 - thlo;
      v = (y_upper > 0.0) ? 1 : (y_lower < 0.0) ? -1 : 0;
      up  <= (v == 1);
      dn  <= (v == -1);
      yhi <= y_upper;
      ylo <= y_lower;

      // Take the replayed code
      // up and dn keep the own decision during replay, so that a replayed run shows
      // where the model would have decided otherwise.
      if (replay) begin
        if ($isunknown(code_in) || code_in == -2)
          $fatal(1, "sdm_model: replayed code %b is not -1, 0 or +1", code_in);
        v = code_in;
      end

      // Draw the input-referred noise
      // $dist_normal returns integers, so it is drawn with a deviation of 1e6 and scaled back.
      g     = osr32 ? g32 : g128;
      sigma = osr32 ? noise32 : noise128;
      n1 = a1 * sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6;

      // Integrate with incomplete settling
      // next1 is summed term by term rather than from d1, so that the ideal parameters give
      // the codes of tests/ideal_loop.py bit for bit.
      d1 = a1 * u - a1dac * v - g * state2 + n1;
      next1 = (1.0 - leak1) * state1 + (a1 * u - a1dac * v) - g * state2 + n1 - unsettled(d1, slew1, tau1);
      d2 = a2 * state1;
      next2 = (1.0 - leak2) * state2 + d2 - unsettled(d2, slew2, tau2);

      // Clip to the output swing
      state1 = clip(next1, state_limit(cm1, swing1_high, swing1_low));
      state2 = clip(next2, state_limit(cm2, swing2_high, swing2_low));
      x1 <= state1;
      x2 <= state2;

      // Settle the common modes
      cm1 = vcm + cm1_ratio * (cm1 - vcm);
      cm2 = vcm + cm2_ratio * (cm2 - vcm);
    end
  end

endmodule
