// Self-checking bench of saascan_logic around the behavioural lane

`timescale 1ps / 1ps

module logic_tb;

    // lane and logic
    logic        clk250;
    logic        rst_n;
    logic [7:0]  d, e;
    logic [3:0]  m;
    logic        clk_word;
    logic [15:0] word;
    logic        word_valid;
    logic [4:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_write;
    logic        reg_read;
    logic [15:0] reg_rdata;
    logic        ctle_long, ctle_cal;
    logic [5:0]  trim_de, trim_do, trim_ee, trim_eo, trim_mon, thr;
    logic [15:0] wc, wm;
    logic        sic, sqc, sim, sqm;

    lane_standin lane (.*);

    saascan_logic dut (.*);

    `include "bench_common.svh"

    // lane defaults and reset
    task automatic restart();
        lane.mode = 0;
        lane.prbs_order = 7;
        lane.ppm = 0;
        lane.dead = 0;
        lane.height_mv = '{120, 120};
        lane.isi_percent = '{70, 15};
        lane.offset_mv = '{7, -11, 15, -4, 9};
        lane.ctle_offset_mv = '{3, -5};
        lane.noise_mv = 2;
        lane.settle_ps = 0;
        lane.inject = 0;
        lane.map_added = '{0, 0};
        for (int r = 0; r < 33; r++)
            for (int k = 0; k < 64; k++)
                lane.map_codes[r][k] = 0;
        reg_addr = '0;
        reg_wdata = '0;
        reg_write = 1'b0;
        reg_read = 1'b0;
        rst_n = 1'b0;
        #20000;
        rst_n = 1'b1;
        cycles(8);
        clear_lane_checks();
    endtask

    task automatic clear_lane_checks();
        lane.weight_errors = 0;
        lane.cdr_step_errors = 0;
        lane.monitor_step_errors = 0;
        lane.roam_errors = 0;
    endtask

    task automatic check_lane_rules();
        check(lane.weight_errors == 0, $sformatf("%0d illegal interpolator words", lane.weight_errors));
        check(lane.cdr_step_errors == 0, $sformatf("%0d CDR steps over one code", lane.cdr_step_errors));
        check(lane.monitor_step_errors == 0,
              $sformatf("%0d monitor steps over one code", lane.monitor_step_errors));
        check(lane.roam_errors == 0, $sformatf("%0d monitor codes outside the roam window", lane.roam_errors));
    endtask

    // interpolator table of doc/interfaces.rst
    task automatic pi_expected(int code, output logic [15:0] weights, output logic si, output logic sq);
        int quadrant;
        int k;
        int i_weight;
        quadrant = (code % 64) / 16;
        k = code % 16;
        i_weight = (quadrant == 0 || quadrant == 2) ? 16 - k : k;
        weights = 16'((32'd1 << i_weight) - 1);
        si = quadrant == 1 || quadrant == 2;
        sq = quadrant == 2 || quadrant == 3;
    endtask

    // cases

    task automatic case_registers();
        logic [4:0]  addresses [19];
        logic [15:0] masks [19];
        logic [15:0] resets [19];
        logic [15:0] value;
        logic [15:0] previous;
        logic [15:0] pattern;

        begin_case("registers read back what was written");
        restart();
        addresses = '{CDR_GAIN, CDR_CODE, ROAM, THRESHOLD, 5'h07, 5'h08, 5'h09, 5'h0A, 5'h0B,
                      SCAN_ROAM, SCAN_THRESHOLD, SCAN_STEP, SCAN_BITS, SETTLE, TIMEOUT, DISCARD,
                      CAL_COUNT, CONTROL, CONTROL};
        masks = '{16'h00FF, 16'h003F, 16'h003F, 16'h003F, 16'h003F, 16'h003F, 16'h003F, 16'h003F,
                  16'h003F, 16'h3F3F, 16'h3F3F, 16'h00FF, 16'hFFFF, 16'hFFFF, 16'hFFFF, 16'hFFFF,
                  16'hFFFF, 16'h00F7, 16'h00F7};
        resets = '{16'h00C5, 16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0000,
                   16'h0000, 16'h1030, 16'h1C24, 16'h0084, 16'h0100, 16'h000D, 16'h0010, 16'h000C,
                   16'h00FF, 16'h0000, 16'h0000};

        foreach (addresses[i]) begin
            read_register(addresses[i], value);
            check(value == resets[i], $sformatf("register 0x%02h resets to 0x%04h, not 0x%04h",
                                                addresses[i], value, resets[i]));
        end

        // manual mode keeps the sequencer and the CDR still
        write_register(CONTROL, MANUAL);
        foreach (addresses[i]) begin
            for (int p = 0; p < 2; p++) begin
                pattern = (p == 0 ? 16'hA5C3 : 16'h5A3C) & masks[i];
                if (addresses[i] == CONTROL)
                    pattern = (pattern & ~CDR_ENABLE) | MANUAL;
                write_register(addresses[i], pattern);
                read_register(addresses[i], value);
                check(value == pattern, $sformatf("register 0x%02h reads 0x%04h after 0x%04h",
                                                  addresses[i], value, pattern));
            end
        end

        // self-clearing bits and read-only registers
        write_register(CONTROL, MANUAL | PRBS_CLEAR | SCAN_START);
        cycles(2);
        read_register(CONTROL, value);
        check(value == MANUAL, $sformatf("CONTROL reads 0x%04h after self-clearing bits", value));
        for (int a = 1; a < 32; a++) begin
            if (a == 1 || a == 2 || (a >= 16 && a <= 22) || a == 27 || a == 28) begin
                read_register(5'(a), previous);
                write_register(5'(a), ~previous);
                read_register(5'(a), value);
                check(value == previous,
                      $sformatf("read-only register 0x%02h took a write", a));
            end
        end
        end_case();
    endtask

    task automatic case_pi_decode();
        logic [15:0] weights;
        logic        si, sq;
        logic [15:0] last_weights;
        logic        last_si, last_sq;
        logic [15:0] value;

        begin_case("pi_decode matches the interpolator table and flips signs only at zero weight");
        restart();
        write_register(CONTROL, MANUAL);
        write_register(ROAM, 16'd5);
        cycles(20);
        for (int c = 0; c <= 64; c++) begin
            write_register(CDR_CODE, 16'(c % 64));
            cycles(3);
            read_register(CDR_CODE, value);
            check(value == 16'(c % 64), $sformatf("CDR_CODE reads %0d after %0d", value, c % 64));
            pi_expected(c % 64, weights, si, sq);
            check(wc == weights && sic == si && sqc == sq,
                  $sformatf("code %0d gives %04h %b%b", c % 64, wc, sic, sqc));
            pi_expected((c + 5) % 64, weights, si, sq);
            check(wm == weights && sim == si && sqm == sq,
                  $sformatf("monitor code %0d gives %04h %b%b", (c + 5) % 64, wm, sim, sqm));
            if (c > 0) begin
                if (sic != last_si)
                    check(wc == 16'h0000 || last_weights == 16'h0000,
                          $sformatf("si flips between codes %0d and %0d with I weight", c - 1, c % 64));
                if (sqc != last_sq)
                    check(wc == 16'hFFFF || last_weights == 16'hFFFF,
                          $sformatf("sq flips between codes %0d and %0d with Q weight", c - 1, c % 64));
            end
            last_weights = wc;
            last_si = sic;
            last_sq = sqc;
        end
        end_case();
    endtask

    task automatic case_prbs(int order);
        logic        locked;
        logic        synced;
        logic [15:0] low, high;
        logic [31:0] bits, errors;
        int          start;
        int          counted;

        begin_case($sformatf("PRBS%0d checker locks and counts injected errors exactly", order));
        restart();
        lane.prbs_order = order;
        manual_lock(order == 31 ? PRBS31 : 16'h0, locked);
        check(locked, "CDR did not lock");
        wait_status(14, 2000, synced);
        check(synced, "checker did not synchronise");
        cycles(200);

        write_register(CONTROL, TRACKING | (order == 31 ? PRBS31 : 16'h0) | PRBS_CLEAR);
        start = int'(lane.cycle);
        lane.inject = 37;
        while (lane.inject > 0)
            @(posedge clk_word);
        cycles(100);
        read_register(PRBS_BITS_LO, low);
        // the checker's counters trail its words by five clk_word cycles of pipeline
        counted = (int'(lane.cycle) - start) * 2 - 5 * 16;
        read_register(5'h14, high);
        bits = {high, low};
        read_register(PRBS_ERRORS_LO, low);
        read_register(5'h16, high);
        errors = {high, low};
        check(errors == 32'd37, $sformatf("%0d errors counted for 37 injected", errors));
        check(int'(bits) > counted - 80 && int'(bits) <= counted,
              $sformatf("%0d bits counted over about %0d", bits, counted));
        $display("  %s: %0d errors in %0d bits", case_name, errors, bits);
        end_case();
    endtask

    task automatic case_cdr_slew();
        int   last;
        int   moves;
        int   run;
        int   longest;
        int   step;

        begin_case("CDR moves at most one code per cycle");
        restart();
        lane.ppm = 1500;
        write_register(CONTROL, MANUAL);
        write_register(CDR_GAIN, 16'h0060);
        write_register(CDR_CODE, 16'd40);
        cycles(4);
        clear_lane_checks();
        write_register(CONTROL, TRACKING);
        last = int'(dut.cdr_code);
        moves = 0;
        run = 0;
        longest = 0;
        for (int k = 0; k < 4000; k++) begin
            @(posedge clk_word);
            step = (int'(dut.cdr_code) - last + 96) % 64 - 32;
            check(step >= -1 && step <= 1, $sformatf("code stepped by %0d", step));
            if (step != 0) begin
                moves++;
                run++;
                longest = run > longest ? run : longest;
            end else begin
                run = 0;
            end
            last = int'(dut.cdr_code);
        end
        check(longest >= 8, $sformatf("longest run of moves %0d; the clamp was never reached", longest));
        check_lane_rules();
        $display("  %s: %0d moves, longest run %0d cycles", case_name, moves, longest);
        end_case();
    endtask

    task automatic case_cdr_ppm(int ppm);
        logic        locked;
        logic        synced;
        logic [15:0] low;

        begin_case($sformatf("CDR locks at %0d ppm, error-free", ppm));
        restart();
        lane.ppm = ppm;
        manual_lock(16'h0, locked);
        check(locked, "CDR did not lock");
        wait_status(14, 2000, synced);
        check(synced, "checker did not synchronise");
        write_register(CONTROL, TRACKING | PRBS_CLEAR);
        cycles(5000);
        read_register(PRBS_ERRORS_LO, low);
        check(low == 0, $sformatf("%0d errors", low));
        check_lane_rules();
        end_case();
    endtask

    task automatic case_sequence();
        logic        reached;
        int          calibrations;
        logic [4:0][5:0] first_trims;
        logic [5:0]  trims [5];
        logic        second_long;
        logic        second_cal;
        logic [15:0] status, area_short, area_long, low;
        int          moved;

        begin_case("power-up sequence reaches traffic on a long channel, error-free");
        restart();
        power_up(200000, reached, calibrations, first_trims, second_long, second_cal);
        check(reached, $sformatf("stopped in state %0d", dut.state));
        read_register(STATUS, status);
        check(status[11], "long setting not chosen");
        check(status[5] && !status[4], $sformatf("STATUS 0x%04h", status));
        read_register(AREA_SHORT, area_short);
        read_register(AREA_LONG, area_long);
        check(area_long > area_short, $sformatf("areas short %0d, long %0d", area_short, area_long));
        check(ctle_long && !ctle_cal, "CTLE not left in the long setting");
        write_register(CONTROL, RUN | PRBS_CLEAR);
        cycles(5000);
        read_register(PRBS_ERRORS_LO, low);
        read_register(STATUS, status);
        check(status[14] && low == 0, $sformatf("PRBS sync %0b, %0d errors", status[14], low));
        check_lane_rules();
        $display("  %s: areas short %0d, long %0d of 72, coarse scan %0d cycles", case_name,
                 area_short, area_long, scan_cycles);
        end_case();

        begin_case("calibration reruns after the CTLE choice");
        check(calibrations == 2, $sformatf("%0d calibrations", calibrations));
        check(second_long && second_cal, "second calibration not in the long setting and cal");
        trims = '{trim_de, trim_do, trim_ee, trim_eo, trim_mon};
        moved = 0;
        for (int s = 0; s < 5; s++) begin
            check(trim_fits(first_trims[s], real'(lane.offset_mv[s] + lane.ctle_offset_mv[0])),
                  $sformatf("slicer %0d first trim %0d", s, trim_code(first_trims[s])));
            check(trim_fits(trims[s], real'(lane.offset_mv[s] + lane.ctle_offset_mv[1])),
                  $sformatf("slicer %0d trim %0d in the long setting", s, trim_code(trims[s])));
            if (trims[s] != first_trims[s])
                moved++;
        end
        check(moved >= 3, $sformatf("only %0d trims moved with the setting", moved));
        end_case();
    endtask

    task automatic case_short_channel();
        logic        reached;
        int          calibrations;
        logic [4:0][5:0] first_trims;
        logic        second_long;
        logic        second_cal;
        logic [15:0] status, area_short, area_long;

        begin_case("CTLE choice keeps short where its eye is larger");
        restart();
        lane.isi_percent = '{10, 60};
        power_up(200000, reached, calibrations, first_trims, second_long, second_cal);
        check(reached, $sformatf("stopped in state %0d", dut.state));
        read_register(STATUS, status);
        read_register(AREA_SHORT, area_short);
        read_register(AREA_LONG, area_long);
        check(!status[11] && !ctle_long, "long setting chosen");
        check(area_short > area_long, $sformatf("areas short %0d, long %0d", area_short, area_long));
        check(!second_long && second_cal, "second calibration not in the short setting and cal");
        end_case();

        begin_case("CTLE choice tie goes to long");
        restart();
        lane.mode = 1;
        for (int r = 0; r < 33; r++)
            for (int t = 0; t < 64; t++)
                lane.map_codes[r][t] = (r >= 8 && r <= 24 && (t < 16 || t >= 48)) ? 0 : 3;
        power_up(200000, reached, calibrations, first_trims, second_long, second_cal);
        check(reached, $sformatf("stopped in state %0d", dut.state));
        read_register(STATUS, status);
        read_register(AREA_SHORT, area_short);
        read_register(AREA_LONG, area_long);
        check(area_short == area_long && area_long == 16'd20,
              $sformatf("areas short %0d, long %0d, expected 20 each", area_short, area_long));
        check(status[11] && ctle_long, "short setting chosen on a tie");
        end_case();
    endtask

    task automatic case_stuck_slicer();
        logic        reached;
        int          calibrations;
        logic [4:0][5:0] first_trims;
        logic        second_long;
        logic        second_cal;
        logic [15:0] status;

        begin_case("calibration with one slicer stuck one-sided");
        restart();
        lane.offset_mv[2] = 80;
        power_up(200000, reached, calibrations, first_trims, second_long, second_cal);
        check(reached, $sformatf("sequence stopped in state %0d", dut.state));
        read_register(STATUS, status);
        check(status[10:6] == 5'b00100, $sformatf("fail bits %05b, expected ee alone", status[10:6]));
        check(trim_ee == 6'd31, $sformatf("ee trim %0d, expected +31", trim_code(trim_ee)));
        check(trim_fits(trim_de, real'(lane.offset_mv[0] + lane.ctle_offset_mv[1])), "de not calibrated");
        check(trim_fits(trim_do, real'(lane.offset_mv[1] + lane.ctle_offset_mv[1])), "do not calibrated");
        check(trim_fits(trim_eo, real'(lane.offset_mv[3] + lane.ctle_offset_mv[1])), "eo not calibrated");
        check(trim_fits(trim_mon, real'(lane.offset_mv[4] + lane.ctle_offset_mv[1])), "mon not calibrated");
        end_case();
    endtask

    task automatic case_timeout(int step, string name);
        logic        reached;
        logic [15:0] value;
        longint      entered;
        longint      ended;

        begin_case($sformatf("time-out in %s ends in ERROR naming it", name));
        restart();
        write_register(SETTLE, 16'd1);
        write_register(CAL_COUNT, 16'd63);
        write_register(TIMEOUT, 16'd6);
        if (step == CALIBRATE)
            write_register(CAL_COUNT, 16'hFFFF);
        if (step == LOCK)
            lane.dead = 1;
        if (step == SHORT_SCAN)
            write_register(SCAN_BITS, 16'hFFFF);
        write_register(CONTROL, RUN);

        // spoil the step before or as it is entered
        if (step == LONG_SCAN) begin
            wait_state(LONG_LOCK, 100000, reached);
            write_register(SCAN_BITS, 16'hFFFF);
        end
        if (step == RECALIBRATE) begin
            wait_state(LONG_SCAN, 100000, reached);
            write_register(CAL_COUNT, 16'hFFFF);
        end
        wait_state(step, 100000, reached);
        check(reached, $sformatf("never reached state %0d", step));
        entered = lane.cycle;
        if (step == SHORT_LOCK || step == LONG_LOCK || step == RELOCK)
            lane.dead = 1;

        wait_state(ERROR, 10000, reached);
        ended = lane.cycle;
        check(reached, $sformatf("no ERROR, state %0d", dut.state));
        read_register(ERROR_STEP, value);
        check(value == 16'(step), $sformatf("ERROR_STEP %0d", value));
        read_register(STATUS, value);
        check(value[4] && value[3:0] == 4'(ERROR), $sformatf("STATUS 0x%04h", value));
        // 6 units of 1,024 clk_word cycles, 8 lane cycles each
        check(ended - entered >= 6 * 1024 * 8 && ended - entered <= 6 * 1024 * 8 + 64,
              $sformatf("time-out after %0d lane cycles", ended - entered));
        end_case();
    endtask

    // map code of a grid point, 0..8 disagreements in every 8 bits
    function automatic int map_code(int roam, int threshold);
        return ((roam + 16) / 4 + threshold + 32) % 9;
    endfunction

    task automatic fill_map(int odd);
        for (int r = -16; r <= 16; r++)
            for (int t = -32; t <= 31; t++)
                lane.map_codes[r + 16][t & 63] = (odd != 0) ? (map_code(r, t) < 4 ? 0 : 8) : map_code(r, t);
    endtask

    task automatic case_host_scan(int bit_count);
        logic        locked;
        logic        ready;
        logic [15:0] value, point;
        int          expected;
        int          area;
        int          points;
        int          code;

        begin_case($sformatf("host-paced scan counts %0d bits a point with the ready handshake", bit_count));
        restart();
        lane.mode = 1;
        fill_map(bit_count % 8);
        manual_lock(16'h0, locked);
        check(locked, "CDR did not lock");
        write_register(SCAN_ROAM, {2'b0, 6'(4), 2'b0, 6'(-4)});
        write_register(SCAN_THRESHOLD, {2'b0, 6'(-9), 2'b0, 6'(9)});
        write_register(SCAN_STEP, 16'h0064);
        write_register(SCAN_BITS, 16'(bit_count));
        clear_lane_checks();
        write_register(CONTROL, TRACKING | SCAN_START);

        area = 0;
        points = 0;
        for (int r = -4; r <= 4; r += 4) begin
            for (int t = 9; t >= -9; t -= 6) begin
                wait_status(12, 5000, ready);
                check(ready, $sformatf("no ready at roam %0d threshold %0d", r, t));
                read_register(SCAN_POINT, point);
                check(signed6(point[5:0]) == r && signed6(point[13:8]) == t,
                      $sformatf("point %0d/%0d, expected %0d/%0d", signed6(point[5:0]),
                                signed6(point[13:8]), r, t));

                // the scan waits for the read
                cycles(300);
                read_register(STATUS, value);
                check(value[12], "ready dropped previous the read");
                read_register(SCAN_POINT, value);
                check(value == point, "point moved previous the read");

                code = (bit_count % 8 != 0) ? (map_code(r, t) < 4 ? 0 : 8) : map_code(r, t);
                expected = (bit_count % 8 != 0) ? (code == 0 ? 0 : bit_count) : bit_count / 8 * code;
                read_register(SCAN_RESULT, value);
                check(int'(value) == expected, $sformatf("roam %0d threshold %0d: %0d, expected %0d",
                                                         r, t, value, expected));
                area += expected == 0 ? 1 : 0;
                points++;
                read_register(STATUS, value);
                check(!value[12], "ready still set after the read");
            end
        end
        cycles(200);
        read_register(STATUS, value);
        check(value[13] && !value[12], $sformatf("STATUS 0x%04h at the end", value));
        read_register(EYE_AREA, value);
        check(int'(value) == area, $sformatf("eye area %0d, expected %0d", value, area));
        check(area > 0 && area < points, "map without both kinds of point");
        check_lane_rules();
        end_case();
    endtask

    task automatic case_free_area();
        logic        locked;
        logic        done;
        logic [15:0] value;
        int          area;

        begin_case("free-running eye area of a known map");
        restart();
        lane.mode = 1;
        area = 0;
        for (int r = -16; r <= 16; r++) begin
            for (int t = -32; t <= 31; t++) begin
                lane.map_codes[r + 16][t & 63] = (r * r * 6 + t * t <= 400) ? 0 : 1 + (r + t + 64) % 8;
                if (r % 4 == 0 && (t + 28) % 8 == 0 && t <= 28 && lane.map_codes[r + 16][t & 63] == 0)
                    area++;
            end
        end
        manual_lock(16'h0, locked);
        check(locked, "CDR did not lock");
        clear_lane_checks();
        write_register(CONTROL, TRACKING | SCAN_FREE | SCAN_START);
        wait_status(13, 20000, done);
        check(done, "scan did not finish");
        read_register(EYE_AREA, value);
        check(int'(value) == area, $sformatf("eye area %0d, expected %0d", value, area));
        check_lane_rules();
        $display("  %s: %0d of 72 points open", case_name, value);
        end_case();
    endtask

    task automatic case_discard();
        logic        locked;
        logic        done;
        logic [15:0] value;
        int          change;
        int          shortest;
        int          cycle_count;
        logic [5:0]  last_thr;
        logic [5:0]  last_roam;
        logic [1:0]  last_state;

        begin_case("discard window after a code change");
        restart();
        lane.mode = 1;
        lane.settle_ps = 40000;
        manual_lock(16'h0, locked);
        check(locked, "CDR did not lock");
        write_register(SCAN_STEP, 16'h0088);

        // default window: settling never counted
        write_register(CONTROL, TRACKING | SCAN_FREE | SCAN_START);
        shortest = 1000;
        change = 0;
        last_thr = thr;
        last_roam = dut.roam;
        last_state = '0;
        cycle_count = 0;
        done = 1'b0;
        for (int k = 0; k < 40000 && !done; k++) begin
            @(posedge clk_word);
            #1;
            cycle_count++;
            if (thr != last_thr || dut.roam != last_roam)
                change = cycle_count;
            if (dut.eye_scan.state == 2'd2 && last_state != 2'd2)
                shortest = (cycle_count - change) < shortest ? cycle_count - change : shortest;
            last_thr = thr;
            last_roam = dut.roam;
            last_state = dut.eye_scan.state;
            done = dut.eye_scan.scan_done;
        end
        check(done, "scan did not finish");
        check(shortest >= 12, $sformatf("counting began %0d cycles after a code change", shortest));
        read_register(EYE_AREA, value);
        check(value == 16'd40, $sformatf("eye area %0d with the default window, expected 40", value));
        $display("  %s: counting starts %0d cycles after the last change", case_name, shortest);

        // a one-cycle window counts the settling
        write_register(DISCARD, 16'd1);
        write_register(CONTROL, TRACKING | SCAN_FREE | SCAN_START);
        wait_status(13, 20000, done);
        read_register(EYE_AREA, value);
        check(done && value < 16'd40, $sformatf("eye area %0d with a one-cycle window", value));

        // a trim written while a point counts sends it back to the discard
        write_register(DISCARD, 16'd12);
        write_register(CONTROL, TRACKING | SCAN_FREE | SCAN_START);
        done = 1'b0;
        for (int k = 0; k < 2000 && !done; k++) begin
            @(posedge clk_word);
            done = dut.eye_scan.state == 2'd2;
        end
        write_register(5'h0B, 16'd3);
        cycles(3);
        #1;
        check(dut.eye_scan.state == 2'd1 && dut.eye_scan.settle_count >= 16'd10,
              $sformatf("state %0d, %0d cycles to discard after a trim write", dut.eye_scan.state,
                        dut.eye_scan.settle_count));
        wait_status(13, 20000, done);
        check(done, "scan did not finish after the trim write");
        end_case();
    endtask

    // gearbox alone, driven with words built from a known bit stream
    logic        pair_rst_n;
    logic        pair_word_clock;
    logic [7:0]  pair_d, pair_e;
    logic [3:0]  pair_m;
    logic [15:0] pair_data, pair_edges;
    logic [7:0]  pair_monitor, pair_paired;
    logic        pair_valid;

    always @(posedge clk250 or negedge pair_rst_n)
        if (!pair_rst_n)
            pair_word_clock <= 1'b0;
        else
            pair_word_clock <= !pair_word_clock;

    gearbox pairing (
        .clk250(clk250), .rst250_n(pair_rst_n), .phase(pair_word_clock), .d(pair_d), .e(pair_e),
        .m(pair_m), .clk_word(pair_word_clock), .rst_n(pair_rst_n), .data(pair_data),
        .edges(pair_edges), .monitor(pair_monitor), .paired(pair_paired), .valid(pair_valid)
    );

    logic stream [4096];
    logic edge_samples [4096];

    function automatic logic monitor_sample(int cycle, int roam);
        if (roam < 0)
            return edge_samples[2 * cycle];
        if (roam > 0)
            return edge_samples[2 * cycle + 1];
        return stream[2 * cycle];
    endfunction

    task automatic case_gearbox(int roam);
        int  words;
        int  offset;
        int  compared;
        logic [31:0] random;

        begin_case($sformatf("gearbox pairs each monitor bit with its own even bit at roam %0d", roam));
        random = 32'h1234567 + 32'(roam + 16);
        for (int j = 0; j < 4096; j++) begin
            random = random * 32'd1103515245 + 32'd12345;
            stream[j] = random[16];
            // an edge sample lands on either neighbour
            edge_samples[j] = random[20] ? stream[j] : (j > 0 ? stream[j - 1] : 1'b0);
        end

        pair_rst_n = 1'b0;
        pair_d = '0;
        pair_e = '0;
        pair_m = '0;
        @(negedge clk250);
        pair_rst_n = 1'b1;

        offset = -1;
        compared = 0;
        for (int w = 1; w < 500; w++) begin
            @(negedge clk250);
            for (int i = 0; i < 4; i++) begin
                pair_d[2*i] = stream[2 * (4 * w + i)];
                pair_d[2*i+1] = stream[2 * (4 * w + i) + 1];
                pair_e[2*i] = edge_samples[2 * (4 * w + i)];
                pair_e[2*i+1] = edge_samples[2 * (4 * w + i) + 1];
                pair_m[i] = monitor_sample(4 * w + i - 1, roam);
            end

            // first cycle of the output pair, found once
            if (pair_valid && pair_word_clock) begin
                if (offset < 0) begin
                    for (int n = 0; n < 4 * w; n += 4) begin
                        logic match;
                        match = 1'b1;
                        for (int k = 0; k < 16; k++)
                            match &= pair_data[k] == stream[2 * n + k];
                        if (match)
                            offset = n;
                    end
                    check(offset >= 0, "data word not found in the stream");
                end else begin
                    offset += 8;
                end
                if (offset >= 0) begin
                    for (int k = 0; k < 16; k++) begin
                        check(pair_data[k] == stream[2 * offset + k], "data out of order");
                        check(pair_edges[k] == edge_samples[2 * offset + k], "edge not previous its data bit");
                    end
                    for (int i = 0; i < 8; i++) begin
                        check(pair_paired[i] == stream[2 * (offset + i - 1)],
                              $sformatf("paired bit %0d is not the even bit of its cycle", i));
                        check(pair_monitor[i] == monitor_sample(offset + i - 1, roam),
                              $sformatf("monitor bit %0d is not the sample of its cycle", i));
                        if (roam == 0)
                            check(pair_monitor[i] == pair_paired[i], "monitor disagrees at roam 0");
                    end
                    compared++;
                end
            end
        end
        check(compared > 200, $sformatf("%0d words compared", compared));
        end_case();
    endtask

    initial begin
        pair_rst_n = 1'b0;
        case_registers();
        case_pi_decode();
        case_gearbox(-16);
        case_gearbox(0);
        case_gearbox(16);
        case_prbs(7);
        case_prbs(31);
        case_cdr_slew();
        case_cdr_ppm(300);
        case_cdr_ppm(-300);
        case_sequence();
        case_short_channel();
        case_stuck_slicer();
        case_timeout(CALIBRATE, "CALIBRATE");
        case_timeout(LOCK, "LOCK");
        case_timeout(SHORT_LOCK, "SHORT_LOCK");
        case_timeout(SHORT_SCAN, "SHORT_SCAN");
        case_timeout(LONG_LOCK, "LONG_LOCK");
        case_timeout(LONG_SCAN, "LONG_SCAN");
        case_timeout(RECALIBRATE, "RECALIBRATE");
        case_timeout(RELOCK, "RELOCK");
        case_host_scan(200);
        case_host_scan(203);
        case_free_area();
        case_discard();
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
