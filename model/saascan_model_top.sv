// Runner: the logic on the lane model, one scenario a run (model/README.md)

`timescale 1ps / 1ps

module saascan_model_top;
  import "DPI-C" function real cpu_seconds();

  localparam logic [4:0] CONTROL = 5'h00, STATUS = 5'h01, ERROR_STEP = 5'h02, CDR_GAIN = 5'h03,
                         CDR_CODE = 5'h04, ROAM = 5'h05, THRESHOLD = 5'h06, TRIM_DE = 5'h07,
                         SCAN_ROAM = 5'h0C, SCAN_THRESHOLD = 5'h0D, SCAN_STEP = 5'h0E,
                         SCAN_BITS = 5'h0F, SCAN_RESULT = 5'h10, SCAN_POINT = 5'h11,
                         EYE_AREA = 5'h12, PRBS_BITS_LO = 5'h13, PRBS_ERRORS_LO = 5'h15,
                         SETTLE = 5'h17, TIMEOUT = 5'h18, DISCARD = 5'h19, CAL_COUNT = 5'h1A,
                         AREA_SHORT = 5'h1B, AREA_LONG = 5'h1C;
  localparam logic [15:0] RUN = 16'h0001, SCAN_FREE = 16'h0004, SCAN_START = 16'h0008,
                          MANUAL = 16'h0010, LONG = 16'h0020, CDR_ENABLE = 16'h0080,
                          PRBS_CLEAR = 16'h0100;
  localparam int UI_PER_WORD_CYCLE = 16;
  localparam int TRACE_CYCLES = 64;

  logic clk250, rst_n;
  logic [7:0] d, e;
  logic [3:0] m;
  logic clk_word;
  logic [15:0] word;
  logic word_valid;
  logic [4:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_write = 0, reg_read = 0;
  logic [15:0] reg_rdata;
  logic ctle_long, ctle_cal;
  logic [5:0] trim_de, trim_do, trim_ee, trim_eo, trim_mon, thr;
  logic [15:0] wc, wm;
  logic sic, sqc, sim, sqm;
  logic record_margins = 0, jitter_on = 0;

  saascan_logic logic_top (.*);

  saascan_lane_model lane (.*);

  string scenario, out_dir;
  int figures_file, trace_file;
  longint bits;
  int exit_status = 0;
  longint waited_cycles = 0;
  real cpu_start;

  // Plusargs
  function automatic longint integer_plusarg(string name, longint fallback);
    longint value;
    if (!$value$plusargs({name, "=%d"}, value)) value = fallback;
    return value;
  endfunction

  function automatic longint simulated_ui();
    return 8 * lane.edges;
  endfunction

  // Figures
  task automatic figure(string name, longint value);
    $display("%s = %0d", name, value);
    $fdisplay(figures_file, "%s = %0d", name, value);
  endtask

  task automatic figure_real(string name, real value);
    $display("%s = %.6g", name, value);
    $fdisplay(figures_file, "%s = %.6g", name, value);
  endtask

  // Register port, driven between clk_word rising edges
  task automatic write_register(logic [4:0] address, logic [15:0] value);
    @(negedge clk_word);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1;
    @(negedge clk_word);
    reg_write = 0;
  endtask

  // The read data leaves its register two clk_word edges after the address is taken
  task automatic read_register(logic [4:0] address, output logic [15:0] value);
    @(negedge clk_word);
    reg_addr = address;
    reg_read = 1;
    @(negedge clk_word);
    reg_read = 0;
    @(negedge clk_word);
    value = reg_rdata;
  endtask

  task automatic read_counter(logic [4:0] low_address, output longint value);
    logic [15:0] low, high;
    read_register(low_address, low);
    read_register(low_address + 5'd1, high);
    value = longint'({high, low});
  endtask

  function automatic int signed6(logic [5:0] code);
    return int'($signed(code));
  endfunction

  function automatic int trim_code(logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic logic [5:0] trim_bits(int code);
    return code < 0 ? {1'b1, 5'(-code)} : {1'b0, 5'(code)};
  endfunction

  // Trace
  task automatic trace_point();
    logic [15:0] status;
    longint errors;

    read_register(STATUS, status);
    read_counter(PRBS_ERRORS_LO, errors);
    $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d", simulated_ui(), lane.cdr_code, status[3:0],
              lane.roam, lane.threshold_code, errors);
  endtask

  task automatic run_cycles(longint cycles);
    for (longint c = 0; c < cycles; c++) begin
      @(posedge clk_word);
      waited_cycles++;
      if (waited_cycles % TRACE_CYCLES == 0) trace_point();
    end
  endtask

  task automatic optional_register(string name, logic [4:0] address);
    longint value;
    if ($value$plusargs({name, "=%d"}, value)) write_register(address, 16'(value));
  endtask

  task automatic print_codes();
    logic [15:0] value;
    string names[5] = '{"trim_de", "trim_do", "trim_ee", "trim_eo", "trim_mon"};

    for (int s = 0; s < 5; s++) begin
      read_register(TRIM_DE + 5'(s), value);
      figure(names[s], trim_code(value[5:0]));
    end
    figure("cdr_code", lane.cdr_code);
    figure("model_decisions", lane.decisions);
    figure("model_decision_errors", lane.decision_errors);
    figure_real("phase_offset_ui", lane.phase_offset_ui());
  endtask

  task automatic print_prbs(string bits_name, string errors_name);
    longint count;
    logic [15:0] status;

    read_counter(PRBS_BITS_LO, count);
    figure(bits_name, count);
    read_counter(PRBS_ERRORS_LO, count);
    figure(errors_name, count);
    read_register(STATUS, status);
    if (bits_name == "prbs_bits") figure("prbs_sync", status[14]);
  endtask

  // Whole power-up sequence, ending in traffic or not
  task automatic power_up(output bit in_traffic);
    logic [15:0] status, value;
    longint start = simulated_ui();
    longint limit = integer_plusarg("max_ui", 4000000);

    write_register(CONTROL, RUN);
    do begin
      run_cycles(TRACE_CYCLES);
      read_register(STATUS, status);
    end while (!status[5] && !status[4] && simulated_ui() - start < limit);

    in_traffic = status[5];
    figure("traffic", status[5]);
    figure("sequencer_state", status[3:0]);
    figure("sequencer_error", status[4]);
    read_register(ERROR_STEP, value);
    figure("error_step", value[3:0]);
    figure_real("powerup_us", real'(simulated_ui() - start) * 500e-6);
    figure("ctle_long_chosen", status[11]);
    read_register(AREA_SHORT, value);
    figure("area_short", value);
    read_register(AREA_LONG, value);
    figure("area_long", value);
    figure("fail_de", status[6]);
    figure("fail_do", status[7]);
    figure("fail_ee", status[8]);
    figure("fail_eo", status[9]);
    figure("fail_mon", status[10]);
    if (!in_traffic) begin
      $display("model: power-up ended without traffic (state %0d)", status[3:0]);
      exit_status = 1;
    end
  endtask

  // Manual mode: trims that cancel each slicer's offset, CDR from +code
  task automatic manual_start();
    string setting_name;
    logic [15:0] control;

    if (!$value$plusargs("setting=%s", setting_name)) setting_name = lane.channel_name;
    if (setting_name != "long" && setting_name != "short") $fatal(1, "model: +setting must be long or short");
    control = MANUAL | (setting_name == "long" ? LONG : 16'h0);

    write_register(CONTROL, control);
    for (int s = 0; s < 5; s++) begin
      int best = 0;
      for (int c = -31; c <= 31; c++)
        if (lane.slicers[s].level_mv(c, 0) ** 2 < lane.slicers[s].level_mv(best, 0) ** 2) best = c;
      write_register(TRIM_DE + 5'(s), 16'(trim_bits(best)));
    end
    write_register(ROAM, 16'(integer_plusarg("roam", 8)) & 16'h003F);
    write_register(THRESHOLD, 16'(integer_plusarg("threshold", 5)) & 16'h003F);
    write_register(CDR_CODE, 16'(integer_plusarg("code", 0)) & 16'h003F);
    write_register(CONTROL, control | (integer_plusarg("cdr", 1) != 0 ? CDR_ENABLE : 16'h0));
  endtask

  // Until lock or `limit` UI, PRBS counters cleared at lock
  task automatic wait_for_lock(longint limit, logic [15:0] control);
    longint start = simulated_ui();
    lane.restart_lock();
    while (!lane.locked && simulated_ui() - start < limit) run_cycles(16);
    figure("locked", lane.locked);
    if (lane.locked) begin
      figure_real("lock_us", real'(lane.lock_ui()) * 500e-6);
      figure("lock_ui", lane.lock_ui());
      write_register(CONTROL, control | PRBS_CLEAR);
    end
  endtask

  task automatic scenario_lock();
    logic [15:0] control;
    longint start;

    manual_start();
    read_register(CONTROL, control);
    start = simulated_ui();
    wait_for_lock(bits, control);
    if (lane.locked) begin
      run_cycles((bits - (simulated_ui() - start)) / UI_PER_WORD_CYCLE);
      print_prbs("bits_after_lock", "errors_after_lock");
    end
    print_codes();
    print_prbs("prbs_bits", "prbs_errors");
  endtask

  task automatic scenario_jtol();
    logic [15:0] control;
    real mhz;

    manual_start();
    read_register(CONTROL, control);
    wait_for_lock(integer_plusarg("lock_bits", 200000), control);
    if (!lane.locked) begin
      $display("model: no lock before the jitter window");
      exit_status = 1;
      return;
    end

    // four jitter periods to settle, then the window
    mhz = lane.sj_mhz > 0.0 ? lane.sj_mhz : 1.0;
    jitter_on = 1;
    run_cycles(longint'(4.0 * 125.0 / mhz) > 512 ? longint'(4.0 * 125.0 / mhz) : 512);
    write_register(CONTROL, control | PRBS_CLEAR);
    record_margins = 1;
    run_cycles(bits / UI_PER_WORD_CYCLE);
    record_margins = 0;
    @(posedge clk250);
    lane.close_files();

    figure("margin_decisions", lane.margin_count);
    figure_real("margin_min_mv", lane.margin_min_mv);
    print_prbs("bits_in_window", "errors_in_window");
    print_codes();
    print_prbs("prbs_bits", "prbs_errors");
  endtask

  task automatic scenario_powerup();
    bit in_traffic;

    power_up(in_traffic);
    if (in_traffic) begin
      write_register(CONTROL, RUN | PRBS_CLEAR);
      run_cycles(bits / UI_PER_WORD_CYCLE);
      print_prbs("prbs_bits", "prbs_errors");
    end
    print_codes();
  endtask

  task automatic scenario_scan();
    bit in_traffic;
    logic [15:0] status, point, count;
    int fd, points = 0;
    longint start, limit = integer_plusarg("max_ui", 4000000);
    longint scan_bits = integer_plusarg("scan_bits", 512);

    power_up(in_traffic);
    print_codes();
    if (!in_traffic) return;

    fd = $fopen({out_dir, "/scan.txt"}, "w");
    if (fd == 0) $fatal(1, "model: cannot write scan.txt");
    $fdisplay(fd, "# roam threshold_code threshold_mv count bits");
    write_register(SCAN_ROAM, {2'b0, 6'(integer_plusarg("roam_last", 16)), 2'b0,
                               6'(integer_plusarg("roam_first", -16))});
    write_register(SCAN_THRESHOLD, {2'b0, 6'(integer_plusarg("thr_last", 31)), 2'b0,
                                    6'(integer_plusarg("thr_first", -32))});
    write_register(SCAN_STEP, {8'b0, 4'(integer_plusarg("thr_step", 1)), 4'(integer_plusarg("roam_step", 2))});
    write_register(SCAN_BITS, 16'(scan_bits));
    write_register(CONTROL, RUN | SCAN_START);

    start = simulated_ui();
    forever begin
      read_register(STATUS, status);
      if (status[12]) begin
        read_register(SCAN_POINT, point);
        read_register(SCAN_RESULT, count);
        $fdisplay(fd, "%0d %0d %.3f %0d %0d", signed6(point[5:0]), signed6(point[13:8]),
                  lane.slicers[4].threshold_mv[signed6(point[13:8]) + 32], count, scan_bits);
        points++;
      end else if (status[13]) begin
        break;
      end else if (simulated_ui() - start > limit) begin
        $display("model: host-paced scan did not finish");
        exit_status = 1;
        break;
      end else begin
        run_cycles(8);
      end
    end
    $fclose(fd);
    figure("scan_points", points);
    read_register(EYE_AREA, count);
    figure("eye_area", count);
  endtask

  task automatic scenario_walk();
    bit in_traffic;
    longint bits_before, errors_before, bits_after, errors_after;
    int steps = 0;

    power_up(in_traffic);
    if (in_traffic) begin
      read_counter(PRBS_BITS_LO, bits_before);
      read_counter(PRBS_ERRORS_LO, errors_before);
      for (int pass = 0; pass < 2; pass++)
        for (int r = -16; r <= 16; r++) begin
          write_register(ROAM, 16'(pass == 0 ? r : -r) & 16'h003F);
          run_cycles(bits / UI_PER_WORD_CYCLE);
          steps++;
        end
      read_counter(PRBS_BITS_LO, bits_after);
      read_counter(PRBS_ERRORS_LO, errors_after);
      figure("walk_steps", steps);
      figure("walk_errors", errors_after - errors_before);
      figure("walk_bits", bits_after - bits_before);
    end
    print_codes();
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "model: +scenario=NAME is required");
    if (!$value$plusargs("out=%s", out_dir)) out_dir = "build/model/run";
    figures_file = $fopen({out_dir, "/figures.txt"}, "w");
    if (figures_file == 0) $fatal(1, "model: cannot write to %s", out_dir);

    case (scenario)
      "powerup", "walk": bits = integer_plusarg("bits", scenario == "walk" ? 20000 : 200000);
      "lock", "jtol": bits = integer_plusarg("bits", 400000);
      "scan", "eye": bits = 0;
      default: $fatal(1, "model: unknown scenario %s", scenario);
    endcase

    rst_n = 0;
    jitter_on = scenario != "jtol";
    wait (lane.ready);
    cpu_start = cpu_seconds();
    figure_real("noise_mv", lane.noise_mv);
    figure_real("rj_ps", lane.rj_ps);
    figure_real("ppm", lane.ppm);
    figure_real("sj_uipp", lane.sj_uipp);
    figure_real("sj_mhz", lane.sj_mhz);

    if (scenario != "eye") begin
      trace_file = $fopen({out_dir, "/trace.txt"}, "w");
      $fdisplay(trace_file, "# ui cdr_code state roam threshold prbs_errors");
      repeat (8) @(posedge clk250);
      rst_n = 1;
      repeat (8) @(posedge clk_word);
      optional_register("settle", SETTLE);
      optional_register("timeout", TIMEOUT);
      optional_register("discard", DISCARD);
      optional_register("cal_count", CAL_COUNT);
      optional_register("cdr_gain", CDR_GAIN);

      case (scenario)
        "powerup": scenario_powerup();
        "lock": scenario_lock();
        "jtol": scenario_jtol();
        "scan": scenario_scan();
        "walk": scenario_walk();
        default: ;
      endcase
      $fclose(trace_file);
    end

    figure("assertion_failures", lane.assertion_failures);
    figure("ui_simulated", simulated_ui());
    figure_real("cpu_seconds", cpu_seconds() - cpu_start);
    figure_real("ui_per_cpu_second", real'(simulated_ui()) / (cpu_seconds() - cpu_start + 1e-9));
    $fclose(figures_file);
    if (lane.assertion_failures != 0) exit_status = 1;
    if (exit_status != 0) $fatal(1, "model: run failed");
    $finish;
  end
endmodule
