// Analog lane from pads to deserialiser, evaluated once per sampling instant
//
// At each clk250 rising edge the model reads the logic's codes and decides the
// four clk_d cycles of the word that the logic takes at the next edge, so a
// code set by the logic reaches the slicers about one word later.

`timescale 1ps / 1ps

module saascan_lane_model (
  output logic clk250,
  output logic [7:0] d,
  output logic [7:0] e,
  output logic [3:0] m,

  input logic ctle_long,
  input logic ctle_cal,
  input logic [5:0] trim_de,
  input logic [5:0] trim_do,
  input logic [5:0] trim_ee,
  input logic [5:0] trim_eo,
  input logic [5:0] trim_mon,
  input logic [5:0] thr,
  input logic [15:0] wc,
  input logic sic,
  input logic sqc,
  input logic [15:0] wm,
  input logic sim,
  input logic sqm,

  input logic record_margins,
  input logic jitter_on
);
  localparam real PERIOD_PS = 1000.0;
  localparam real UI_PS = 500.0;
  localparam int LOCK_CYCLES = 2048;  // offsets[] is indexed by cycle[10:0]
  localparam real LOCK_WINDOW_UI = 0.2;

  // Run settings
  string parameter_file, channel_name, out_dir;
  bit aggressors;
  real ppm, sj_uipp, sj_mhz, rj_ps, tx_delay_ps, noise_mv, meta_mv, cal_offset_mv;
  int seed, phases, eye_bits;

  ModelParameters parameters;
  Transmitter victim, first_aggressor, second_aggressor;
  Ctle ctle[2];
  Channel channel;
  Slicer slicers[5];
  Interpolator interpolator;
  Deserialiser deserialiser;
  Random random;

  // State seen by the runner
  bit ready = 0;
  longint edges = 0;
  longint unwrapped_code;
  int cdr_code, monitor_code, roam, threshold_code;
  int trims[5];
  logic [15:0] previous_wc, previous_wm;
  logic previous_sic, previous_sqc, previous_sim, previous_sqm;
  int assertion_failures = 0;
  bit locked = 0;
  longint lock_cycle = -1;
  longint restart_cycle = 0;
  int stable_cycles = 0;
  real stretch_start_ui = 0.0;
  real offsets[LOCK_CYCLES];
  real offset_sum = 0.0;
  longint margin_count = 0;
  longint decisions = 0, decision_errors = 0;
  real margin_min_mv = 1e9;
  int margin_file = 0;
  bit jitter_started = 0;

  function automatic int trim_value(logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic string text_plusarg(string name, string fallback);
    string value;
    if (!$value$plusargs({name, "=%s"}, value)) value = fallback;
    return value;
  endfunction

  function automatic real real_plusarg(string name, real fallback);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) value = fallback;
    return value;
  endfunction

  function automatic int int_plusarg(string name, int fallback);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) value = fallback;
    return value;
  endfunction

  // Noise-free CTLE output of PRBS7 in one setting, for the eye from the data path
  function automatic void write_eye(bit setting, string file_name);
    Transmitter v = new(7, 'h5A, 0.0);
    Transmitter a = new(9, 'h0A7, 0.0);
    Transmitter b = new(11, 'h3C5, 0.0);
    Channel quiet = new(parameters, channel_name, ctle[0], ctle[1], v, a, b, aggressors);
    int fd = $fopen(file_name, "w");

    if (fd == 0) $fatal(1, "model: cannot write %s", file_name);
    $fdisplay(fd, "# time_ps volts");
    for (int i = 0; i < eye_bits * phases; i++) begin
      real t = real'(i) * UI_PS / real'(phases);
      $fdisplay(fd, "%.3f %.6e", t, quiet.output_voltage(setting, t));
    end
    $fclose(fd);
  endfunction

  function automatic void write_eye_bits(string file_name);
    Transmitter v = new(7, 'h5A, 0.0);
    int fd = $fopen(file_name, "w");
    bit value;
    real launch;

    if (fd == 0) $fatal(1, "model: cannot write %s", file_name);
    $fdisplay(fd, "# bit");
    for (int j = 0; j < eye_bits; j++) begin
      v.next_bit(value, launch);
      $fdisplay(fd, "%0d", value);
    end
    $fclose(fd);
  endfunction

  function automatic void fail(string message);
    assertion_failures++;
    $display("model: assertion failed at edge %0d: %s", edges, message);
  endfunction

  function automatic bit one_step(int code, int previous);
    int step = ((code - previous + 96) % 64) - 32;
    return step >= -1 && step <= 1;
  endfunction

  // Codes, signs and the roam window
  function automatic void read_codes();
    int code_c = interpolator.code(wc, sic, sqc);
    int code_m = interpolator.code(wm, sim, sqm);
    int step;

    assert (code_c >= 0) else fail($sformatf("CDR word wc=%h sic=%b sqc=%b is no code", wc, sic, sqc));
    assert (code_m >= 0) else fail($sformatf("monitor word wm=%h sim=%b sqm=%b is no code", wm, sim, sqm));
    // A host load may jump many codes, so only single steps are held to the sign rule
    if (edges > 0 && code_c >= 0 && one_step(code_c, cdr_code))
      assert (Interpolator::sign_rule(previous_wc, previous_sic, previous_sqc, wc, sic, sqc))
      else fail($sformatf("CDR sign flips on a loaded pair, wc %h to %h", previous_wc, wc));
    if (edges > 0 && code_m >= 0 && one_step(code_m, monitor_code))
      assert (Interpolator::sign_rule(previous_wm, previous_sim, previous_sqm, wm, sim, sqm))
      else fail($sformatf("monitor sign flips on a loaded pair, wm %h to %h", previous_wm, wm));
    {previous_wc, previous_sic, previous_sqc} = {wc, sic, sqc};
    {previous_wm, previous_sim, previous_sqm} = {wm, sim, sqm};
    if (code_c >= 0) begin
      step = ((code_c - cdr_code + 96) % 64) - 32;
      if (edges == 0) unwrapped_code = code_c;
      else unwrapped_code += step;
      cdr_code = code_c;
    end
    if (code_m >= 0) monitor_code = code_m;
    roam = ((monitor_code - cdr_code + 96) % 64) - 32;
    assert (roam >= -16 && roam <= 16) else fail($sformatf("roam %0d outside +-16", roam));

    trims[0] = trim_value(trim_de);
    trims[1] = trim_value(trim_do);
    trims[2] = trim_value(trim_ee);
    trims[3] = trim_value(trim_eo);
    trims[4] = trim_value(trim_mon);
    foreach (trims[i])
      assert (trims[i] + 31 >= 0 && trims[i] + 31 < slicers[i].trim_mv.size())
      else fail($sformatf("trim %0d of %s outside its table", trims[i], slicers[i].name));
    threshold_code = int'($signed(thr));
    assert (threshold_code + 32 >= 0 && threshold_code + 32 < slicers[4].threshold_mv.size())
    else fail($sformatf("threshold code %0d outside its table", threshold_code));
  endfunction

  function automatic real slicer_input_mv(real t_ps);
    if (ctle_cal) return cal_offset_mv;
    return 1e3 * channel.output_voltage(ctle_long, t_ps);
  endfunction

  function automatic real jittered(real t_ps);
    return (rj_ps > 0.0) ? t_ps + rj_ps * random.gaussian() : t_ps;
  endfunction

  // Errors, lock and margins of one data decision at its jitter-free instant
  function automatic void watch(longint cycle, int stream, real t_ps);
    real offset_ps, slope, v, sign, margin, drift;
    longint j;

    if (ctle_cal) return;
    j = channel.decided_bit(ctle_long, t_ps, offset_ps);
    decisions++;
    if (deserialiser.taken(cycle, stream) != channel.transmitted(j)) decision_errors++;

    if (stream == 0) begin
      offset_sum += offset_ps / UI_PS - offsets[cycle[10:0]];
      offsets[cycle[10:0]] = offset_ps / UI_PS;
      drift = offset_ps / UI_PS - stretch_start_ui;
      drift -= $floor(drift + 0.5);
      if (drift < LOCK_WINDOW_UI && drift > -LOCK_WINDOW_UI) begin
        stable_cycles++;
      end else begin
        stable_cycles = 0;
        stretch_start_ui = offset_ps / UI_PS;
      end
      if (!locked && stable_cycles >= LOCK_CYCLES) begin
        locked = 1;
        lock_cycle = cycle - LOCK_CYCLES + 1;
      end
    end

    if (record_margins) begin
      v = 1e3 * channel.output_with_slope(ctle_long, t_ps, slope);
      sign = channel.transmitted(j) ? 1.0 : -1.0;
      margin = sign * (v - slicers[stream].level_mv(trims[stream], 0));
      $fdisplay(margin_file, "%0d %0d %.3f %.4f %.6f", 2 * cycle + stream, stream, offset_ps,
                margin, sign * slope * 1e3);
      margin_count++;
      if (margin < margin_min_mv) margin_min_mv = margin;
    end
  endfunction

  // Five decisions of clk_d cycle n
  function automatic void decide_cycle(longint cycle);
    real base = real'(cycle) * PERIOD_PS;
    longint code_m = unwrapped_code + roam;
    real instants[5];

    instants[0] = base + interpolator.delay(0, unwrapped_code);
    instants[1] = base + interpolator.delay(1, unwrapped_code);
    instants[2] = base + interpolator.delay(2, unwrapped_code);
    instants[3] = base + interpolator.delay(3, unwrapped_code);
    instants[4] = base + interpolator.delay(4, code_m);

    for (int s = 0; s < 5; s++)
      deserialiser.store(cycle, s, slicers[s].decide(slicer_input_mv(jittered(instants[s])), trims[s],
                                                     s == 4 ? threshold_code : 0, noise_mv, meta_mv,
                                                     random));

    watch(cycle, 0, instants[0]);
    watch(cycle, 1, instants[1]);
  endfunction

  // Set-up
  initial begin
    clk250 = 0;
    d = '0;
    e = '0;
    m = '0;

    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "model: +params=FILE is required");
    channel_name = text_plusarg("channel", "long");
    if (channel_name != "long" && channel_name != "short") $fatal(1, "model: +channel must be long or short");
    aggressors = int_plusarg("aggressors", 1) != 0;
    ppm = real_plusarg("ppm", 0.0);
    sj_uipp = real_plusarg("sj_uipp", 0.0);
    sj_mhz = real_plusarg("sj_mhz", 1.0);
    rj_ps = real_plusarg("rj_ps", 0.0);
    tx_delay_ps = real_plusarg("tx_delay_ps", 0.0);
    seed = int_plusarg("seed", 1);
    phases = int_plusarg("phases", 32);
    eye_bits = int_plusarg("eye_bits", 306);
    out_dir = text_plusarg("out", "build/model/run");
    if (phases < 32) $fatal(1, "model: +phases must be 32 or more");

    parameters = new;
    if (!parameters.load(parameter_file)) $fatal(1, "model: parameter file %s rejected", parameter_file);
    noise_mv = real_plusarg("noise_mv", parameters.scalar("slicer_noise_mv"));
    meta_mv = parameters.scalar("slicer_meta_mv");
    cal_offset_mv = parameters.scalar("ctle_cal_offset_mv");
    if (parameters.scalar("deser_t_div_ps") <= 0.0 || parameters.scalar("deser_t_div_ps") >= PERIOD_PS)
      $fatal(1, "model: deser_t_div_ps must lie within one clk_d cycle");

    victim = new(7, 'h5A, ppm, tx_delay_ps);
    first_aggressor = new(9, 'h0A7, ppm, tx_delay_ps);
    second_aggressor = new(11, 'h3C5, ppm, tx_delay_ps);
    ctle[0] = new(parameters, "short");
    ctle[1] = new(parameters, "long");
    channel = new(parameters, channel_name, ctle[0], ctle[1], victim, first_aggressor,
                  second_aggressor, aggressors);
    slicers[0] = new(parameters, "de", 0);
    slicers[1] = new(parameters, "do", 0);
    slicers[2] = new(parameters, "ee", 0);
    slicers[3] = new(parameters, "eo", 0);
    slicers[4] = new(parameters, "mon", 1);
    interpolator = new(parameters);
    deserialiser = new($rtoi(parameters.scalar("monitor_lag_cycles")));
    random = new(longint'(seed));

    write_eye(1, {out_dir, "/eye_long.txt"});
    write_eye(0, {out_dir, "/eye_short.txt"});
    write_eye_bits({out_dir, "/eye_bits.txt"});
    ready = 1;

    forever #2000 clk250 = ~clk250;
  end

  // One word a clk250 cycle
  always @(posedge clk250) begin
    logic [7:0] next_d, next_e;
    logic [3:0] next_m;

    read_codes();

    if (jitter_on && !jitter_started) begin
      victim.set_jitter(sj_uipp, sj_mhz, victim.next);
      first_aggressor.set_jitter(sj_uipp, sj_mhz, first_aggressor.next);
      second_aggressor.set_jitter(sj_uipp, sj_mhz, second_aggressor.next);
      jitter_started = 1;
    end
    if (record_margins && margin_file == 0) begin
      margin_file = $fopen({out_dir, "/margins.txt"}, "w");
      if (margin_file == 0) $fatal(1, "model: cannot write margins.txt");
      $fdisplay(margin_file, "# ui stream offset_ps margin_mv slope_mv_per_ps");
    end

    for (int c = 0; c < 4; c++) decide_cycle(4 * edges - 3 + c);
    deserialiser.word(4 * edges - 3, next_d, next_e, next_m);
    d <= next_d;
    e <= next_e;
    m <= next_m;
    edges++;
  end

  function automatic void restart_lock();
    restart_cycle = 4 * edges - 3;
    locked = 0;
    lock_cycle = -1;
    stable_cycles = 0;
  endfunction

  function automatic longint lock_ui();
    return 2 * (lock_cycle - restart_cycle);
  endfunction

  function automatic real phase_offset_ui();
    return offset_sum / real'(LOCK_CYCLES);
  endfunction

  function automatic void close_files();
    if (margin_file != 0) $fclose(margin_file);
    margin_file = 0;
  endfunction
endmodule
