// Board channel and CTLE as combined pulse responses, by superposition

class Channel;
  localparam int DEPTH = 16384;
  localparam int TAPS = 65536;
  localparam real TAIL = 1e-4;

  real dt_ps;
  Transmitter sources[3];
  Ctle settings[2];
  int paths;

  // Bits in flight of each source: through, fext1, fext2
  real ui_ps[3];
  real symbols[3][DEPTH];
  real launches[3][DEPTH];
  longint generated[3];

  // [setting][path], setting 0 short and 1 long
  real response[2][3][TAPS];
  int length[2][3];
  real lead_ps[2][3];
  real cursor_ps[2];

  function new(ModelParameters parameters, string channel, Ctle short_setting, Ctle long_setting,
               Transmitter victim, Transmitter first, Transmitter second, bit aggressors);
    string names[3] = '{"through", "fext1", "fext2"};
    real pulse[];
    real filtered[];

    dt_ps = parameters.scalar("pulse_dt_ps");
    if (dt_ps <= 0.0) $fatal(1, "model: pulse_dt_ps must be positive");
    settings[0] = short_setting;
    settings[1] = long_setting;
    sources[0] = victim;
    sources[1] = first;
    sources[2] = second;
    paths = aggressors ? 3 : 1;

    for (int p = 0; p < 3; p++) begin
      ui_ps[p] = sources[p].ui_ps;
      generated[p] = 0;
      parameters.vector({"pulse_", channel, "_", names[p]}, pulse);
      for (int s = 0; s < 2; s++) begin
        settings[s].filter(pulse, dt_ps, filtered);
        if (filtered.size() > TAPS)
          $fatal(1, "model: pulse_%s_%s needs %0d samples with the CTLE tail, more than %0d",
                 channel, names[p], filtered.size(), TAPS);
        length[s][p] = filtered.size();
        foreach (filtered[i]) response[s][p][i] = filtered[i];
      end
    end

    for (int s = 0; s < 2; s++) begin
      int peak;
      peak = 0;
      for (int i = 0; i < length[s][0]; i++) if (response[s][0][i] > response[s][0][peak]) peak = i;
      cursor_ps[s] = real'(peak) * dt_ps + settings[s].delay_ps;
      for (int p = 0; p < 3; p++) trim(s, p, TAIL / 2.0 * response[s][0][peak]);
    end
  endfunction

  // Drops the quiet head and tail of a response, each where the dropped part moves the
  // output by about `limit` at most, judged by its average per UI plus its largest sample
  function void trim(int s, int p, real limit);
    real area, largest, magnitude;
    int head, tail;

    area = 0.0;
    largest = 0.0;
    tail = length[s][p];
    for (int i = length[s][p] - 1; i > 0; i--) begin
      magnitude = response[s][p][i] < 0.0 ? -response[s][p][i] : response[s][p][i];
      area += magnitude * dt_ps / ui_ps[p];
      if (magnitude > largest) largest = magnitude;
      if (area + largest > limit) begin
        tail = i + 2 < length[s][p] ? i + 2 : length[s][p];
        break;
      end
    end

    area = 0.0;
    largest = 0.0;
    head = 0;
    for (int i = 0; i < tail - 2; i++) begin
      magnitude = response[s][p][i] < 0.0 ? -response[s][p][i] : response[s][p][i];
      area += magnitude * dt_ps / ui_ps[p];
      if (magnitude > largest) largest = magnitude;
      if (area + largest > limit) begin
        head = i > 0 ? i - 1 : 0;
        break;
      end
    end

    for (int i = head; i < tail; i++) response[s][p][i - head] = response[s][p][i];
    length[s][p] = tail - head;
    lead_ps[s][p] = settings[s].delay_ps + real'(head) * dt_ps;
  endfunction

  function void extend(int p, longint j);
    bit value;
    real launch;

    while (generated[p] <= j) begin
      sources[p].next_bit(value, launch);
      symbols[p][generated[p][13:0]] = value ? 1.0 : -1.0;
      launches[p][generated[p][13:0]] = launch;
      generated[p]++;
    end
  endfunction

  function real launch_ps(int p, longint j);
    if (j < 0) return sources[p].start_ps + real'(j) * ui_ps[p];
    if (j >= generated[p]) extend(p, j);
    return launches[p][j[13:0]];
  endfunction

  function bit transmitted(longint j);
    if (j < 0) return 0;
    if (j >= generated[0]) extend(0, j);
    return symbols[0][j[13:0]] > 0.0;
  endfunction

  // Linear CTLE output (V) at time t (ps), and its slope (V/ps) when asked
  function real linear(bit setting, real t_ps, bit with_slope, output real slope);
    real sum, tau, x, step, sign, per_sample;
    int i, count;
    longint first, last;

    sum = 0.0;
    slope = 0.0;
    per_sample = 1.0 / dt_ps;
    for (int p = 0; p < paths; p++) begin
      tau = t_ps - lead_ps[setting][p];
      count = length[setting][p];
      last = longint'($floor(tau / ui_ps[p])) + 1;
      first = longint'($floor((tau - real'(count) * dt_ps) / ui_ps[p])) - 1;
      if (first < 0) first = 0;
      if (last >= generated[p]) extend(p, last);

      for (longint j = first; j <= last; j++) begin
        x = (tau - launches[p][j[13:0]]) * per_sample;
        if (x < 0.0 || x >= real'(count - 1)) continue;
        i = $rtoi(x);
        step = response[setting][p][i + 1] - response[setting][p][i];
        sign = symbols[p][j[13:0]];
        sum += sign * (response[setting][p][i] + (x - real'(i)) * step);
        if (with_slope) slope += sign * step;
      end
    end
    slope *= per_sample;
    return sum;
  endfunction

  // Compressed CTLE output (V)
  function real output_voltage(bit setting, real t_ps);
    real unused;
    return settings[setting].compress(linear(setting, t_ps, 0, unused));
  endfunction

  // Compressed CTLE output (V) and its slope (V/ps)
  function real output_with_slope(bit setting, real t_ps, output real slope);
    real linear_slope, v;

    v = linear(setting, t_ps, 1, linear_slope);
    slope = linear_slope * settings[setting].compress_slope(v);
    return settings[setting].compress(v);
  endfunction

  // Combined response of one path `age` ps after its bit was launched
  function real pulse_at(bit setting, int p, real age_ps);
    real x;
    int i;

    x = (age_ps - lead_ps[setting][p]) / dt_ps;
    if (x < 0.0 || x >= real'(length[setting][p] - 1)) return 0.0;
    i = $rtoi(x);
    return response[setting][p][i] + (x - real'(i)) * (response[setting][p][i + 1] - response[setting][p][i]);
  endfunction

  // The victim bit that contributes most at t, and t's distance from that bit's main cursor
  function longint decided_bit(bit setting, real t_ps, output real offset_ps);
    longint centre, best;
    real strongest, candidate;

    // the search spans one bit either side, so the transmitter's start must come off first
    centre = longint'($floor((t_ps - cursor_ps[setting] - sources[0].start_ps) / ui_ps[0] + 0.5));
    best = centre;
    strongest = pulse_at(setting, 0, t_ps - launch_ps(0, centre));
    for (longint j = centre - 1; j <= centre + 1; j += 2) begin
      candidate = pulse_at(setting, 0, t_ps - launch_ps(0, j));
      if (candidate > strongest) begin
        best = j;
        strongest = candidate;
      end
    end
    offset_ps = t_ps - cursor_ps[setting] - launch_ps(0, best);
    return best;
  endfunction
endclass
