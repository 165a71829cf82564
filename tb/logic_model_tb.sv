// Self-checking bench of saascan_logic around the real-number model of the lane
//
// One case a run, chosen by +case=NAME; the model takes its own plusargs (+params,
// +channel, +ppm, +out).

`timescale 1ps / 1ps

module logic_model_tb;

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
    logic        record_margins = 1'b0;
    logic        jitter_on = 1'b0;

    saascan_lane_model lane (.*);

    saascan_logic dut (.*);

    `include "bench_common.svh"

    string names [5] = '{"de", "do", "ee", "eo", "mon"};

    // trim that cancels a slicer's offset in cal
    function automatic real wanted_trim_mv(int slicer);
        return lane.cal_offset_mv - lane.parameters.scalar({"slicer_", names[slicer], "_offset_mv"});
    endfunction

    task automatic restart();
        reg_addr = '0;
        reg_wdata = '0;
        reg_write = 1'b0;
        reg_read = 1'b0;
        rst_n = 1'b0;
        wait (lane.ready);
        repeat (8) @(posedge clk250);
        rst_n = 1'b1;
        cycles(8);
    endtask

    task automatic traffic_errors(int count, output logic synced, output logic [15:0] errors);
        logic [15:0] status;
        write_register(CONTROL, RUN | PRBS_CLEAR);
        cycles(count);
        read_register(PRBS_ERRORS_LO, errors);
        read_register(STATUS, status);
        synced = status[14];
    endtask

    task automatic case_sequence(string channel);
        logic        reached;
        int          calibrations;
        logic [4:0][5:0] first_trims;
        logic [5:0]  trims [5];
        logic        second_long;
        logic        second_cal;
        logic [15:0] status, area_short, area_long, errors;
        logic        synced;

        begin_case($sformatf("model, %s channel: power-up reaches traffic, error-free", channel));
        restart();
        power_up(400000, reached, calibrations, first_trims, second_long, second_cal);
        check(reached, $sformatf("stopped in state %0d, error step %0d", dut.state, dut.error_step));
        read_register(STATUS, status);
        read_register(AREA_SHORT, area_short);
        read_register(AREA_LONG, area_long);
        check(calibrations == 2 && second_cal && second_long == status[11],
              $sformatf("%0d calibrations, second in setting %0b", calibrations, second_long));
        check(status[11] == (area_long >= area_short),
              $sformatf("long chosen %0b with areas short %0d, long %0d", status[11], area_short, area_long));
        check(area_short > 0 && area_long > 0, "a scan found no open point");
        if (channel == "long")
            check(status[11], "short setting chosen on the long channel");
        check(status[10:6] == '0, $sformatf("calibration fail bits %05b", status[10:6]));
        trims = '{trim_de, trim_do, trim_ee, trim_eo, trim_mon};
        for (int s = 0; s < 5; s++)
            check(trim_fits(trims[s], wanted_trim_mv(s)),
                  $sformatf("%s trim %0d for %.1f mV", names[s], trim_code(trims[s]), wanted_trim_mv(s)));
        traffic_errors(20000, synced, errors);
        check(synced && errors == 0, $sformatf("PRBS sync %0b, %0d errors", synced, errors));
        check(lane.assertion_failures == 0, $sformatf("%0d model assertions", lane.assertion_failures));
        $display("  %s: areas short %0d, long %0d of 72, coarse scan %0d cycles, %0d errors in 320000 bits",
                 case_name, area_short, area_long, scan_cycles, errors);
        end_case();
    endtask

    task automatic case_stuck();
        logic        reached;
        int          calibrations;
        logic [4:0][5:0] first_trims;
        logic        second_long;
        logic        second_cal;
        logic [15:0] status;
        logic [5:0]  trims [5];

        begin_case("model: calibration with ee stuck one-sided goes on with the others");
        restart();
        power_up(400000, reached, calibrations, first_trims, second_long, second_cal);
        check(reached, $sformatf("stopped in state %0d, error step %0d", dut.state, dut.error_step));
        read_register(STATUS, status);
        check(status[10:6] == 5'b00100, $sformatf("fail bits %05b, expected ee alone", status[10:6]));
        trims = '{trim_de, trim_do, trim_ee, trim_eo, trim_mon};
        check(trim_code(trim_ee) == (wanted_trim_mv(2) < 0.0 ? -31 : 31),
              $sformatf("ee trim %0d", trim_code(trim_ee)));
        for (int s = 0; s < 5; s++)
            if (s != 2)
                check(trim_fits(trims[s], wanted_trim_mv(s)),
                      $sformatf("%s trim %0d for %.1f mV", names[s], trim_code(trims[s]), wanted_trim_mv(s)));
        check(lane.assertion_failures == 0, $sformatf("%0d model assertions", lane.assertion_failures));
        end_case();
    endtask

    task automatic case_lock();
        logic        locked;
        logic        synced;
        logic [15:0] low;

        restart();
        begin_case($sformatf("model: CDR locks at %0.0f ppm, error-free", lane.ppm));
        manual_lock(16'h0, locked);
        check(locked, "CDR did not lock");
        wait_status(14, 2000, synced);
        check(synced, "checker did not synchronise");
        write_register(CONTROL, TRACKING | PRBS_CLEAR);
        cycles(20000);
        read_register(PRBS_ERRORS_LO, low);
        check(low == 0, $sformatf("%0d errors in 320000 bits", low));
        check(lane.assertion_failures == 0, $sformatf("%0d model assertions", lane.assertion_failures));
        end_case();
    endtask

    task automatic case_scan();
        logic        reached;
        int          calibrations;
        logic [4:0][5:0] first_trims;
        logic        second_long;
        logic        second_cal;
        logic        ready;
        logic [15:0] value, point;
        int          counts [5];
        int          thresholds [5] = '{-30, -15, 0, 15, 30};

        begin_case("model: host-paced scan in traffic, open centre, closed beyond the signal");
        restart();
        power_up(400000, reached, calibrations, first_trims, second_long, second_cal);
        check(reached, $sformatf("stopped in state %0d, error step %0d", dut.state, dut.error_step));
        write_register(SCAN_ROAM, 16'h0000);
        write_register(SCAN_THRESHOLD, {2'b0, 6'(30), 2'b0, 6'(-30)});
        write_register(SCAN_STEP, 16'h00F1);
        write_register(SCAN_BITS, 16'd512);
        write_register(CONTROL, RUN | SCAN_START);
        for (int k = 0; k < 5; k++) begin
            wait_status(12, 5000, ready);
            check(ready, $sformatf("no ready at threshold %0d", thresholds[k]));
            read_register(SCAN_POINT, point);
            check(signed6(point[13:8]) == thresholds[k] && point[5:0] == '0,
                  $sformatf("point %0d/%0d", signed6(point[5:0]), signed6(point[13:8])));
            read_register(SCAN_RESULT, value);
            counts[k] = int'(value);
        end
        $display("  %s: %0d, %0d, %0d, %0d, %0d disagreements in 512 bits at threshold -30 to +30",
                 case_name, counts[0], counts[1], counts[2], counts[3], counts[4]);
        check(counts[2] == 0, "disagreements at the eye centre");
        check(counts[0] > 0 && counts[4] > 0, "no disagreements beyond the signal");
        check(counts[0] <= 512 && counts[4] <= 512, "more disagreements than bits");
        check(lane.assertion_failures == 0, $sformatf("%0d model assertions", lane.assertion_failures));
        end_case();
    endtask

    initial begin
        string name;
        if (!$value$plusargs("case=%s", name))
            $fatal(1, "logic_model_tb: +case=NAME is required");
        case (name)
            "sequence_long":  case_sequence("long");
            "sequence_short": case_sequence("short");
            "stuck":          case_stuck();
            "lock":           case_lock();
            "scan":           case_scan();
            default:          $fatal(1, "logic_model_tb: unknown case %s", name);
        endcase
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
