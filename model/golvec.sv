// Real-number model of the Golvec modulator, integrated in sub-steps within each clock.
module golvec;

  localparam int UNITS = 16;
  localparam int POINTS = 64;                 // most points of a ring table
  localparam real PI = 3.14159265358979323846;
  localparam real STAGE = 0.5 + 1.0 / 32.0;   // stage k inverts and lags by 1/32 turn
  localparam real TAP = 0.25;                  // stage 8 of each ring drives the guard
  localparam real RELEASE = 0.125;             // detectors leave reset 1/8 turn after ring N's tap

  // PARAMETERS
  real fs, r_in, r_zf, c_f, vcm, eld;
  real vf_v[2][POINTS], vf_f[2][POINTS];
  int vf_count[2];
  real i_source[UNITS], i_sink[UNITS], q_on[UNITS], q_off[UNITS];
  real noise_density;                          // white, one-sided, V^2/Hz differential
  int substeps, clocks, guard_on;
  int requests;                                // extra re-arms, as clock * substeps + step
  int request_at[256];
  longint unsigned rng;

  // STIMULUS
  real level, amplitude, tone_hz, tone_phase, step_v, step_s;

  // STATE
  real v_cf, theta_p, theta_n;
  real t_clock, v_noise, i_diff, v_cm, g_node;
  real jump_p, jump_n, peak;
  logic [15:0] dword, dword_next;
  int code, code_next;
  bit forced, forced_next;
  int pfd_low, pfd_high;                       // +1 UP only, -1 DN only
  bit holding, catch_low, catch_high, force_low, force_high;

  // RING TABLES
  // Natural cubic spline through each table, so the curve has no kink at a table point.
  // Beyond the table the end segments go on as straight lines.
  real vf_m[2][POINTS];

  task automatic spline_moments(input bit side);
    real c[POINTS], r[POINTS];
    real h0, h1, w;
    int n;
    n = vf_count[side];
    c[0] = 0.0;
    r[0] = 0.0;
    vf_m[side][0] = 0.0;
    vf_m[side][n - 1] = 0.0;
    for (int i = 1; i < n - 1; i++) begin
      h0 = vf_v[side][i] - vf_v[side][i - 1];
      h1 = vf_v[side][i + 1] - vf_v[side][i];
      w = 2.0 * (h0 + h1) - h0 * c[i - 1];
      c[i] = h1 / w;
      r[i] = (6.0 * ((vf_f[side][i + 1] - vf_f[side][i]) / h1
                     - (vf_f[side][i] - vf_f[side][i - 1]) / h0) - h0 * r[i - 1]) / w;
    end
    for (int i = n - 2; i >= 1; i--) vf_m[side][i] = r[i] - c[i] * vf_m[side][i + 1];
  endtask

  function automatic int segment(input bit side, input real v);
    int i;
    i = 0;
    while (i < vf_count[side] - 2 && v > vf_v[side][i + 1]) i++;
    return i;
  endfunction

  function automatic real ring_slope(input bit side, input real v);
    int i, n;
    real h, a, b;
    n = vf_count[side];
    i = segment(side, v);
    h = vf_v[side][i + 1] - vf_v[side][i];
    a = (vf_v[side][i + 1] - v) / h;
    b = (v - vf_v[side][i]) / h;
    if (v < vf_v[side][0]) a = 1.0;
    if (v > vf_v[side][n - 1]) b = 1.0;
    if (v < vf_v[side][0]) b = 0.0;
    if (v > vf_v[side][n - 1]) a = 0.0;
    return (vf_f[side][i + 1] - vf_f[side][i]) / h
           + ((1.0 - 3.0 * a * a) * vf_m[side][i] + (3.0 * b * b - 1.0) * vf_m[side][i + 1]) * h / 6.0;
  endfunction

  function automatic real ring_hz(input bit side, input real v);
    int i, n;
    real h, a, b;
    n = vf_count[side];
    if (v < vf_v[side][0]) return vf_f[side][0] + ring_slope(side, v) * (v - vf_v[side][0]);
    if (v > vf_v[side][n - 1]) return vf_f[side][n - 1] + ring_slope(side, v) * (v - vf_v[side][n - 1]);
    i = segment(side, v);
    h = vf_v[side][i + 1] - vf_v[side][i];
    a = (vf_v[side][i + 1] - v) / h;
    b = (v - vf_v[side][i]) / h;
    return a * vf_f[side][i] + b * vf_f[side][i + 1]
           + ((a * a * a - a) * vf_m[side][i] + (b * b * b - b) * vf_m[side][i + 1]) * h * h / 6.0;
  endfunction

  // INPUT AND NOISE
  function automatic real input_v(input real t);
    return level + amplitude * $sin(2.0 * PI * tone_hz * t + tone_phase) + (t >= step_s ? step_v : 0.0);
  endfunction

  function automatic real uniform();
    rng ^= rng >> 12;
    rng ^= rng << 25;
    rng ^= rng >> 27;
    return (real'((rng * 64'd2685821657736338717) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // QUANTIZER
  function automatic logic [15:0] stage_bits(input real theta);
    logic [15:0] bits;
    real x;
    for (int k = 0; k < UNITS; k++) begin
      x = theta - k * STAGE;
      x = x - $floor(x);
      bits[k] = x < 0.5;
    end
    return bits;
  endfunction

  function automatic int count_ones(input logic [15:0] word);
    int n;
    n = 0;
    for (int k = 0; k < UNITS; k++) n += int'(word[k]);
    return n;
  endfunction

  // DAC
  // A one on d[k] pulls the sink from pvgp and pushes the source into pvgn.
  function automatic real dac_diff(input logic [15:0] word);
    real i;
    i = 0.0;
    for (int k = 0; k < UNITS; k++)
      i += word[k] ? -(i_source[k] + i_sink[k]) : (i_source[k] + i_sink[k]);
    return i;
  endfunction

  // Each unit's switch charge lands on pvgp alone, which has no capacitance of its own in the
  // model, so the charge splits at once between both R_in and the floating branch.
  task automatic switch_dac(input logic [15:0] from, input logic [15:0] to);
    real q;
    q = 0.0;
    for (int k = 0; k < UNITS; k++) begin
      if (to[k] && !from[k]) q += q_on[k];
      if (from[k] && !to[k]) q += q_off[k];
    end
    if (q != 0.0) begin
      v_cf += q / (g_node * r_zf * c_f);
      jump_p += ring_slope(0, v_cm) * (0.5 * r_in * q + 0.5 * q / g_node);
      jump_n += ring_slope(1, v_cm) * (0.5 * r_in * q - 0.5 * q / g_node);
    end
    i_diff = dac_diff(to);
  endtask

  // SLIP GUARD
  task automatic rearm();
    pfd_low = 0;
    pfd_high = 0;
    holding = 1;
  endtask

  task automatic guard_event(input int kind);
    // 0 P rising, 1 N rising, 2 N falling, 3 release
    if (kind == 3) holding = 0;
    else if (!holding) begin
      if (kind == 0) begin
        pfd_low = pfd_low < 1 ? pfd_low + 1 : 1;
        pfd_high = pfd_high < 1 ? pfd_high + 1 : 1;
      end else if (kind == 1) pfd_low = pfd_low > -1 ? pfd_low - 1 : -1;
      else pfd_high = pfd_high > -1 ? pfd_high - 1 : -1;
      catch_low |= pfd_low == -1;
      catch_high |= pfd_high == 1;
    end
  endtask

  // Fraction of the step at which the phase passes at + an integer, or -1.
  function automatic real crossing(input real start, input real stop, input real at);
    real n;
    if (stop <= start) return -1.0;
    n = $floor(stop - at);
    if (at + n <= start) return -1.0;
    return (at + n - start) / (stop - start);
  endfunction

  // NETWORK
  function automatic real pvg_diff(input real vin, input real vc);
    return (vin / r_in + i_diff + 2.0 * vc / r_zf) / g_node;
  endfunction

  // One piece of a sub-step: C_f follows its exact exponential for the mean input, and each
  // phase advances by the mean of its ring's frequency at both ends.
  task automatic advance(input real t0, input real t1);
    real dt, vin0, vin1, vd0, vd1, v_final, vc1, p0, n0, p1, n1;
    real at[4], frac[4];
    int kinds[4], count, order;
    dt = t1 - t0;
    if (dt <= 0.0) return;
    vin0 = input_v(t_clock + t0) + v_noise;
    vin1 = input_v(t_clock + t1) + v_noise;
    vd0 = pvg_diff(vin0, v_cf);
    v_final = 0.5 * (vin0 + vin1) + i_diff * r_in;
    vc1 = v_final + (v_cf - v_final) * $exp(-dt / (c_f * (r_zf + 2.0 * r_in)));
    vd1 = pvg_diff(vin1, vc1);
    v_cf = vc1;
    if (vd1 > peak || -vd1 > peak) peak = vd1 > 0.0 ? vd1 : -vd1;
    if (vd0 > peak || -vd0 > peak) peak = vd0 > 0.0 ? vd0 : -vd0;

    p0 = theta_p;
    n0 = theta_n;
    p1 = p0 + jump_p + 0.5 * dt * (ring_hz(0, v_cm + 0.5 * vd0) + ring_hz(0, v_cm + 0.5 * vd1));
    n1 = n0 + jump_n + 0.5 * dt * (ring_hz(1, v_cm - 0.5 * vd0) + ring_hz(1, v_cm - 0.5 * vd1));
    jump_p = 0.0;
    jump_n = 0.0;
    theta_p = p1;
    theta_n = n1;

    // guard edges in time order; a sub-step is short enough for one edge of each kind
    at[0] = crossing(p0, p1, TAP);
    at[1] = crossing(n0, n1, TAP);
    at[2] = crossing(n0, n1, TAP + 0.5);
    at[3] = crossing(n0, n1, TAP + RELEASE);
    count = 0;
    for (int k = 0; k < 4; k++)
      if (at[k] >= 0.0) begin
        order = count;
        while (order > 0 && frac[order - 1] > at[k]) begin
          frac[order] = frac[order - 1];
          kinds[order] = kinds[order - 1];
          order--;
        end
        frac[order] = at[k];
        kinds[order] = k;
        count++;
      end
    for (int k = 0; k < count; k++) guard_event(kinds[k]);
  endtask

  // CLOCK EDGE
  task automatic clock_edge();
    logic [15:0] raw;
    bit was_low, was_high, flipped;
    raw = stage_bits(theta_p) ^ stage_bits(theta_n);
    forced_next = 0;
    if (guard_on != 0) begin
      was_low = force_low;
      was_high = force_high;
      force_low = catch_low && !catch_high;
      force_high = catch_high && !catch_low;
      flipped = (force_low && was_high) || (force_high && was_low);
      if (flipped || (catch_low && catch_high)) rearm();
      catch_low = pfd_low == -1;
      catch_high = pfd_high == 1;
      forced_next = force_low || force_high;
    end
    dword_next = force_low ? 16'h0000 : force_high ? 16'hffff : raw;
    code_next = count_ones(dword_next);
    theta_p -= $floor(theta_p);
    theta_n -= $floor(theta_n);
  endtask

  // PARAMETER FILE
  // Every line is a name, an index and a value.
  task automatic read_parameters(input string path);
    int fd, index, got;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    vf_count[0] = 0;
    vf_count[1] = 0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s %d %f\n", name, index, value);
      if (got != 3) begin
        if (got <= 0 && $feof(fd)) break;
        $fatal(1, "bad line in %s", path);
      end
      case (name)
        "fs_hz": fs = value;
        "r_in_ohm": r_in = value;
        "r_zf_ohm": r_zf = value;
        "c_f_farad": c_f = value;
        "vcm_v": vcm = value;
        "eld_s": eld = value;
        "vf_p_v": begin vf_v[0][index] = value; if (index >= vf_count[0]) vf_count[0] = index + 1; end
        "vf_p_f": vf_f[0][index] = value;
        "vf_n_v": begin vf_v[1][index] = value; if (index >= vf_count[1]) vf_count[1] = index + 1; end
        "vf_n_f": vf_f[1][index] = value;
        "i_source_a": i_source[index] = value;
        "i_sink_a": i_sink[index] = value;
        "q_on_c": q_on[index] = value;
        "q_off_c": q_off[index] = value;
        "noise_density": noise_density = value;
        "substeps": substeps = int'(value);
        "clocks": clocks = int'(value);
        "guard": guard_on = int'(value);
        "rearm": begin
          if (index >= 256) $fatal(1, "more than 256 re-arm requests");
          request_at[index] = int'(value);
          if (index >= requests) requests = index + 1;
        end
        "seed": rng = longint'(value) * 64'd6364136223846793005 + 64'd1442695040888963407;
        "level_v": level = value;
        "amplitude_v": amplitude = value;
        "tone_hz": tone_hz = value;
        "tone_phase": tone_phase = value;
        "step_v": step_v = value;
        "step_s": step_s = value;
        "start_v_cf": v_cf = value;
        "start_theta_p": theta_p = value;
        "start_theta_n": theta_n = value;
        default: $fatal(1, "unknown parameter %s", name);
      endcase
    end
    $fclose(fd);
    if (vf_count[0] < 2 || vf_count[1] < 2) $fatal(1, "ring tables need two points or more");
    spline_moments(0);
    spline_moments(1);
    if (eld < 0.0 || eld >= 1.0 / fs) $fatal(1, "excess loop delay outside the clock period");
  endtask

  initial begin
    string parameters, output_path;
    int out;
    real ts, dt, t0, t1;
    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "+params=FILE missing");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "+out=FILE missing");
    substeps = 64;
    guard_on = 1;
    requests = 0;
    eld = 0.0;
    step_s = 1e30;
    read_parameters(parameters);
    out = $fopen(output_path, "w");
    if (out == 0) $fatal(1, "cannot open %s", output_path);

    ts = 1.0 / fs;
    dt = ts / substeps;
    g_node = 1.0 / r_in + 2.0 / r_zf;
    v_cm = vcm;
    for (int k = 0; k < UNITS; k++) v_cm += 0.5 * r_in * (i_source[k] - i_sink[k]);

    // reset release: the held code, both detectors held until ring N passes its release point
    dword = stage_bits(theta_p) ^ stage_bits(theta_n);
    code = count_ones(dword);
    forced = 0;
    i_diff = dac_diff(dword);
    jump_p = 0.0;
    jump_n = 0.0;
    pfd_low = 0;
    pfd_high = 0;
    holding = 1;
    {catch_low, catch_high, force_low, force_high} = 4'b0;

    for (int clock = 0; clock < clocks; clock++) begin
      t_clock = clock * ts;
      v_noise = noise_density > 0.0 ? gaussian() * $sqrt(noise_density * fs / 2.0) : 0.0;
      peak = 0.0;
      if (clock > 0) begin
        if (eld == 0.0) switch_dac(dword, dword_next);
        for (int step = 0; step < substeps; step++) begin
          for (int r = 0; r < requests; r++) if (request_at[r] == clock * substeps + step) rearm();
          t0 = step * dt;
          t1 = (step + 1) * dt;
          if (eld > t0 && eld <= t1) begin
            advance(t0, eld);
            switch_dac(dword, dword_next);
            advance(eld, t1);
          end else advance(t0, t1);
        end
        dword = dword_next;
        code = code_next;
        forced = forced_next;
      end else
        for (int step = 0; step < substeps; step++) advance(step * dt, (step + 1) * dt);
      $fwrite(out, "%0d %04h %0d %.6e\n", code, dword, forced, peak);
      clock_edge();
    end
    $fclose(out);
    $finish;
  end

endmodule
