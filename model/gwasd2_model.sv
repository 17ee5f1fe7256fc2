// real-number model of the gwasd2 loop, one decision per cycle

`define NORMAL(state) ($itor($dist_normal(state, 0, NORMAL_SCALE)) / NORMAL_SCALE)

module gwasd2_model;

  localparam real VREF = 0.4;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;
  localparam integer POLES = 32;

  // normal draws come as integers from $dist_normal, scaled back by this
  localparam integer NORMAL_SCALE = 1000000;

  integer cycles = 256;
  integer seed = 1;
  real sample_rate = 256e3;
  real amplitude = 0.0;
  real frequency = 0.0;
  real dc = 0.0;

  // capacitor ratios; G3 is positive when the second dac path subtracts
  real g1 = 0.4, g2 = 0.4, g3 = 0.4;

  // first integrator's input gain against its dac gain
  real gin = 1.0;

  // OTA figures, differential volts; a gain of 0 stands for an ideal OTA
  real gain1 = 0.0, gain2 = 0.0;
  real tau1 = 0.0, tau2 = 0.0;
  real slew1 = 0.0, slew2 = 0.0;
  real high1 = 10.0, low1 = -10.0, high2 = 10.0, low2 = -10.0;

  // input-referred noise: white and flicker densities (V^2/Hz, one-sided), wideband noise sampled
  // each cycle (V rms), Cs1 and temperature
  real white = 0.0;
  real flicker = 0.0;
  real slope = 1.0;
  real sampled = 0.0;
  real cs1 = 0.0;
  real kelvin = 300.0;

  real offset = 0.0;
  real hysteresis = 0.0;

  // input offsets of the two integrators, and 0 to switch every noise source off
  real offset1 = 0.0, offset2 = 0.0;
  integer noise = 1;

  // 1 chops OTA1 at fs/2, offset1 then being OTA1's own offset
  integer chop = 0;

  reg [8*1024-1:0] out_path;
  integer out_file;

  // imposed bits: decisions come from bits_file, each cycle's x1 and x2 go to states_file
  reg [8*1024-1:0] bits_path, states_path;
  integer bits_file = 0, states_file = 0;
  real x1_start = 0.0, x2_start = 0.0;
  integer bit_start = 1;

  // piecewise input: lines of "cycles volts" in place of dc
  reg [8*1024-1:0] levels_path;
  integer levels_file = 0, level_left = 0;
  real level = 0.0;

  // summing-node error beyond the swing: lines of "integrator side state error", each table from the swing out
  localparam integer ROWS = 16;
  localparam integer BISECTIONS = 60;
  reg [8*1024-1:0] errors_path;
  integer errors_file = 0, error_tables = 0;
  integer error_count [0:3];
  real error_state [0:4*ROWS-1];
  real error_value [0:4*ROWS-1];

  // loop state
  real x1, x2, y, u, chop_sign;
  real total1, total2;
  real half_period;

  // noise state
  // keep the seeds public, since only $dist_normal updates them and the verilator build otherwise drew
  // other values than icarus once unrelated code changed
  integer seed_white /*verilator public_flat_rw*/, seed_ktc /*verilator public_flat_rw*/;
  integer seed_flicker /*verilator public_flat_rw*/, seed_sampled /*verilator public_flat_rw*/;
  real white_sigma, ktc_sigma;
  integer pole_count;
  real pole_a [0:POLES-1];
  real pole_drive [0:POLES-1];
  real pole_state [0:POLES-1];

  function real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  // step left after half a period of slewing then single-pole settling
  function real settled(input real step, input real tau, input real slew, input real window);
    real direction, linear_limit, slew_time;
    direction = step < 0.0 ? -1.0 : 1.0;
    if (slew <= 0.0 && tau <= 0.0)
      settled = step;
    else if (tau <= 0.0)
      settled = magnitude(step) <= slew * window ? step : direction * slew * window;
    else if (slew <= 0.0 || magnitude(step) <= slew * tau)
      settled = step * (1.0 - $exp(-window / tau));
    else begin
      linear_limit = slew * tau;
      slew_time = magnitude(step) / slew - tau;
      if (slew_time >= window)
        settled = direction * slew * window;
      else
        settled = step - direction * linear_limit * $exp(-(window - slew_time) / tau);
    end
  endfunction

  function real clipped(input real value, input real low, input real high);
    clipped = value > high ? high : (value < low ? low : value);
  endfunction

  // tables of integrator 1 are 0 (low side) and 1 (high side), of integrator 2 are 2 and 3
  function integer error_table(input integer integrator, input real x);
    error_table = 2 * (integrator - 1) + (x > 0.0 ? 1 : 0);
  endfunction

  // summing-node error h(x): x / gain inside the swing, from the table beyond it
  function real summing_error(input integer integrator, input real x, input real gain);
    integer first, last, k;
    real fraction;
    begin
      first = ROWS * error_table(integrator, x);
      last = error_tables == 0 ? first : first + error_count[error_table(integrator, x)] - 1;
      if (error_tables == 0 || magnitude(x) <= magnitude(error_state[first]))
        summing_error = gain <= 0.0 ? 0.0 : x / gain;
      else if (magnitude(x) >= magnitude(error_state[last]))
        summing_error = error_value[last];
      else begin
        k = first;
        while (magnitude(x) > magnitude(error_state[k + 1])) k = k + 1;
        fraction = (x - error_state[k]) / (error_state[k + 1] - error_state[k]);
        summing_error = error_value[k] + fraction * (error_value[k + 1] - error_value[k]);
      end
    end
  endfunction

  // charge balance: x + (1 + total) h(x) = x_old + h(x_old) + charge, total being every capacitor ratio on the
  // summing node; a linear solution inside the swing, else bisection between the swing and the clip
  function real balanced(input integer integrator, input real x_old, input real charge, input real total,
                         input real gain, input real low, input real high);
    real wanted, linear, inner, outer, middle;
    integer first, k;
    begin
      wanted = x_old + summing_error(integrator, x_old, gain) + charge;
      linear = gain <= 0.0 ? wanted : wanted / (1.0 + (1.0 + total) / gain);
      first = ROWS * error_table(integrator, linear);
      if (error_tables == 0 || magnitude(linear) <= magnitude(error_state[first]))
        balanced = linear;
      else begin
        inner = error_state[first];
        outer = linear > 0.0 ? high : low;
        if (magnitude(outer + (1.0 + total) * summing_error(integrator, outer, gain)) <= magnitude(wanted))
          balanced = outer;
        else begin
          for (k = 0; k < BISECTIONS; k = k + 1) begin
            middle = 0.5 * (inner + outer);
            if (magnitude(middle + (1.0 + total) * summing_error(integrator, middle, gain)) < magnitude(wanted))
              inner = middle;
            else
              outer = middle;
          end
          balanced = 0.5 * (inner + outer);
        end
      end
    end
  endfunction

  task read_errors;
    integer found, integrator, side, slot;
    real state, error;
    begin
      for (slot = 0; slot < 4; slot = slot + 1) error_count[slot] = 0;
      found = $fscanf(errors_file, "%d %d %f %f\n", integrator, side, state, error);
      while (found == 4) begin
        if ((integrator != 1 && integrator != 2) || (side != 1 && side != -1) || state * side <= 0.0)
          $fatal(1, "gwasd2_model: the errors file holds integrator %0d, side %0d, state %f", integrator, side, state);
        slot = error_table(integrator, state);
        if (error_count[slot] == ROWS) $fatal(1, "gwasd2_model: an errors slot has more than %0d rows", ROWS);
        if (error_count[slot] > 0 && state * side <= error_state[ROWS * slot + error_count[slot] - 1] * side)
          $fatal(1, "gwasd2_model: an errors slot does not run outward from the swing");
        error_state[ROWS * slot + error_count[slot]] = state;
        error_value[ROWS * slot + error_count[slot]] = error;
        error_count[slot] = error_count[slot] + 1;
        found = $fscanf(errors_file, "%d %d %f %f\n", integrator, side, state, error);
      end
      if (found != -1)
        $fatal(1, "gwasd2_model: the errors file holds a line that is not \"integrator side state error\"");
      for (slot = 0; slot < 4; slot = slot + 1)
        if (error_count[slot] < 2) $fatal(1, "gwasd2_model: errors slot %0d has fewer than two rows", slot);
      error_tables = 1;
    end
  endtask

  // flicker noise as a sum of first-order lowpass sources, two a decade from 0.01 Hz to fs/20;
  // source k carries variance c f_k^(1 - slope), which sums to flicker f^-slope
  task setup_flicker;
    real lowest, ratio, corner, scale;
    integer k;
    begin
      lowest = 0.01;
      ratio = $sqrt(10.0);
      pole_count = 1 + $rtoi(2.0 * $log10(sample_rate / 20.0 / lowest));
      if (pole_count > POLES) pole_count = POLES;
      scale = flicker * $ln(ratio) * $sin(PI * slope / 2.0);
      for (k = 0; k < POLES; k = k + 1) begin
        pole_a[k] = 0.0;
        pole_drive[k] = 0.0;
        pole_state[k] = 0.0;
      end
      for (k = 0; k < pole_count; k = k + 1) begin
        corner = lowest * $pow(ratio, k);
        pole_a[k] = $exp(-2.0 * PI * corner / sample_rate);
        pole_drive[k] = $sqrt(scale * $pow(corner, 1.0 - slope)) * $sqrt(1.0 - pole_a[k] * pole_a[k]);
        // start each source at its stationary spread, since the slow ones outlast the record
        pole_state[k] = $sqrt(scale * $pow(corner, 1.0 - slope)) * `NORMAL(seed_flicker);
      end
    end
  endtask

  // OTA1's whole input-referred source takes the chopping sign, white and flicker unsplit, since white draws
  // times +-1 stay white and only the flicker moves, to fs/2. kT/C and the sampled draw keep theirs, as in the
  // noise deck.
  function real input_noise(input real sign);
    real total;
    integer k;
    begin
      total = sign * white_sigma * `NORMAL(seed_white) + ktc_sigma * `NORMAL(seed_ktc)
              + sampled * `NORMAL(seed_sampled);
      if (flicker > 0.0)
        for (k = 0; k < pole_count; k = k + 1) begin
          pole_state[k] = pole_a[k] * pole_state[k] + pole_drive[k] * `NORMAL(seed_flicker);
          total = total + sign * pole_state[k];
        end
      input_noise = total;
    end
  endfunction

  // next 0 or 1 of the bits file; lines starting with # are skipped
  function real imposed_bit();
    integer character;
    begin
      imposed_bit = 0.0;
      character = $fgetc(bits_file);
      while (character == "#" || character == " " || character == "\n" || character == "\r") begin
        if (character == "#")
          while (character != "\n" && character != -1) character = $fgetc(bits_file);
        character = $fgetc(bits_file);
      end
      if (character == "1") imposed_bit = 1.0;
      else if (character == "0") imposed_bit = -1.0;
      else $fatal(1, "gwasd2_model: the bits file ends or holds %0d where a bit is due", character);
    end
  endfunction

  // input level of the next cycle from the levels file
  task next_level;
    integer count, found;
    begin
      while (level_left == 0) begin
        found = $fscanf(levels_file, "%d %f\n", count, level);
        if (found != 2 || count < 1)
          $fatal(1, "gwasd2_model: the levels file ends or holds no \"cycles volts\" line where one is due");
        level_left = count;
      end
      level_left = level_left - 1;
    end
  endtask

  integer n;

  initial begin
    if (!$value$plusargs("out=%s", out_path)) begin
      $display("gwasd2_model: +out=FILE is required");
      $finish;
    end
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("fs=%f", sample_rate));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("gain1=%f", gain1));
    void'($value$plusargs("gain2=%f", gain2));
    void'($value$plusargs("tau1=%f", tau1));
    void'($value$plusargs("tau2=%f", tau2));
    void'($value$plusargs("slew1=%f", slew1));
    void'($value$plusargs("slew2=%f", slew2));
    void'($value$plusargs("high1=%f", high1));
    void'($value$plusargs("low1=%f", low1));
    void'($value$plusargs("high2=%f", high2));
    void'($value$plusargs("low2=%f", low2));
    void'($value$plusargs("white=%f", white));
    void'($value$plusargs("flicker=%f", flicker));
    void'($value$plusargs("slope=%f", slope));
    void'($value$plusargs("sampled=%f", sampled));
    void'($value$plusargs("cs1=%f", cs1));
    void'($value$plusargs("kelvin=%f", kelvin));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("hysteresis=%f", hysteresis));
    void'($value$plusargs("g1=%f", g1));
    void'($value$plusargs("g2=%f", g2));
    void'($value$plusargs("g3=%f", g3));
    void'($value$plusargs("gin=%f", gin));
    void'($value$plusargs("offset1=%f", offset1));
    void'($value$plusargs("offset2=%f", offset2));
    void'($value$plusargs("noise=%d", noise));
    void'($value$plusargs("chop=%d", chop));
    if (chop != 0 && chop != 1) $fatal(1, "gwasd2_model: chop is %0d, not 0 or 1", chop);
    void'($value$plusargs("x1_start=%f", x1_start));
    void'($value$plusargs("x2_start=%f", x2_start));
    void'($value$plusargs("bit_start=%d", bit_start));
    if (noise == 0) begin
      white = 0.0;
      flicker = 0.0;
      sampled = 0.0;
      cs1 = 0.0;
    end

    out_file = $fopen(out_path, "w");
    if (out_file == 0) begin
      $display("gwasd2_model: cannot open %0s", out_path);
      $finish;
    end
    if ($value$plusargs("bits=%s", bits_path)) begin
      bits_file = $fopen(bits_path, "r");
      if (bits_file == 0) $fatal(1, "gwasd2_model: cannot open %0s", bits_path);
    end
    if ($value$plusargs("levels=%s", levels_path)) begin
      levels_file = $fopen(levels_path, "r");
      if (levels_file == 0) $fatal(1, "gwasd2_model: cannot open %0s", levels_path);
    end
    if ($value$plusargs("errors=%s", errors_path)) begin
      errors_file = $fopen(errors_path, "r");
      if (errors_file == 0) $fatal(1, "gwasd2_model: cannot open %0s", errors_path);
      read_errors;
      $fclose(errors_file);
    end
    if ($value$plusargs("states=%s", states_path)) begin
      states_file = $fopen(states_path, "w");
      if (states_file == 0) $fatal(1, "gwasd2_model: cannot open %0s", states_path);
    end

    // independent streams, each seeded from the run's seed
    seed_white = seed * 4 + 1;
    seed_ktc = seed * 4 + 2;
    seed_flicker = seed * 4 + 3;
    seed_sampled = seed * 4 + 4;
    white_sigma = $sqrt(white * sample_rate / 2.0);
    ktc_sigma = cs1 > 0.0 ? $sqrt(4.0 * BOLTZMANN * kelvin / cs1) : 0.0;
    setup_flicker;

    half_period = 0.5 / sample_rate;
    total1 = g1;
    total2 = g2 * (1.0 + g3);

    // reset leaves both integrators empty with the dac held at +1, unless a start is given
    x1 = x1_start;
    x2 = x2_start;
    y = bit_start != 0 ? 1.0 : -1.0;

    for (n = 0; n < cycles; n = n + 1) begin
      if (levels_file != 0) begin
        next_level;
        u = gin * level;
      end
      else
        u = gin * (dc + amplitude * $sin(2.0 * PI * frequency * n / sample_rate));

      // chopping: c[n] = (-1)^n on OTA1's offset and noise, the choppers swapping in phase 1
      chop_sign = chop != 0 && n % 2 == 1 ? -1.0 : 1.0;
      u = u + chop_sign * offset1 + input_noise(chop_sign);

      // phase 1: x2[n+1] = x2[n] + G2 (x1[n+1] - G3 y[n] Vr), then y[n+1] = sign(x2[n+1])
      x2 = x2 + settled(balanced(2, x2, g2 * (x1 + offset2 - g3 * y * VREF), total2, gain2, low2, high2) - x2,
                        tau2, slew2, half_period);
      x2 = clipped(x2, low2, high2);
      if (bits_file != 0)
        y = imposed_bit();
      else
        y = x2 - offset + 0.5 * hysteresis * y > 0.0 ? 1.0 : -1.0;
      $fwrite(out_file, "%0d", y > 0.0 ? 1 : 0);
      if (n % 64 == 63 || n == cycles - 1) $fwrite(out_file, "\n");

      // phase 2: x1[n+1] = x1[n] + G1 (u[n] - y[n] Vr), with u the input times Gin plus c[n] times OTA1's offset
      // and noise, plus kT/C and the sampled noise
      x1 = x1 + settled(balanced(1, x1, g1 * (u - y * VREF), total1, gain1, low1, high1) - x1,
                        tau1, slew1, half_period);
      x1 = clipped(x1, low1, high1);

      // x2 as the comparator took it, x1 as the second integrator will take it
      if (states_file != 0) $fwrite(states_file, "%.9e %.9e\n", x1, x2);
    end

    $fclose(out_file);
    if (bits_file != 0) $fclose(bits_file);
    if (levels_file != 0) $fclose(levels_file);
    if (states_file != 0) $fclose(states_file);
    $finish;
  end

endmodule
