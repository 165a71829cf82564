// saascan logic: deserialiser words to a 16-bit word, and every analog code of the slice
//
// clk250 comes from the deserialiser, and clk_word is clk250 divided by two. The
// gearbox hands paired data, edge and monitor bits to the CDR loop, the PRBS checker,
// the offset calibration and the eye scan, all on clk_word. The sequencer runs the
// power-up order unless the host takes the codes over in manual mode, and every
// code leaves through a register so the analog side sees one change per edge.

module saascan_logic (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic [7:0]  e,
    input  logic [3:0]  m,

    output logic        clk_word,
    output logic [15:0] word,
    output logic        word_valid,

    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [15:0] reg_rdata,

    output logic        ctle_long,
    output logic        ctle_cal,
    output logic [5:0]  trim_de,
    output logic [5:0]  trim_do,
    output logic [5:0]  trim_ee,
    output logic [5:0]  trim_eo,
    output logic [5:0]  trim_mon,
    output logic [5:0]  thr,
    output logic [15:0] wc,
    output logic        sic,
    output logic        sqc,
    output logic [15:0] wm,
    output logic        sim,
    output logic        sqm
);

    // clocks and resets
    logic rst250_n;
    logic word_rst_n;

    reset_sync sync250 (.clk(clk250), .rst_n(rst_n), .sync_rst_n(rst250_n));

    // The gearbox takes its load phase from a twin of the divider, so the divider's
    // output carries the clock tree alone.
    logic pair_phase;

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            clk_word <= 1'b0;
            pair_phase <= 1'b0;
        end else begin
            clk_word <= !clk_word;
            pair_phase <= !pair_phase;
        end
    end

    reset_sync sync_word (.clk(clk_word), .rst_n(rst_n), .sync_rst_n(word_rst_n));

    // gearbox
    logic [15:0] data;
    logic [15:0] edges;
    logic [7:0]  monitor;
    logic [7:0]  paired;
    logic        valid;

    gearbox gearbox (
        .clk250(clk250), .rst250_n(rst250_n), .phase(pair_phase), .d(d), .e(e), .m(m),
        .clk_word(clk_word), .rst_n(word_rst_n), .data(data), .edges(edges),
        .monitor(monitor), .paired(paired), .valid(valid)
    );

    assign word = data;
    assign word_valid = valid;

    // registers
    logic        run, prbs31, scan_free, host_scan_start, manual;
    logic        manual_long, manual_cal, manual_cdr_enable, prbs_clear;
    logic [3:0]  proportional_shift, integral_shift;
    logic        cdr_code_write;
    logic [5:0]  cdr_code_value;
    logic [5:0]  roam_register, threshold_register;
    logic [4:0][5:0] trim_registers;
    logic [5:0]  scan_roam_first, scan_roam_last, scan_threshold_first, scan_threshold_last;
    logic [3:0]  scan_roam_step, scan_threshold_step;
    logic [15:0] scan_bits, settle, timeout, discard, cal_count;
    logic        result_read;

    logic [3:0]  state, error_step;
    logic [4:0]  cal_failed;
    logic        long_chosen, scan_ready, scan_done, prbs_sync;
    logic [5:0]  cdr_code;
    logic [15:0] scan_result, eye_area, area_short, area_long;
    logic [5:0]  scan_result_roam, scan_result_threshold;
    logic [31:0] prbs_bits, prbs_errors;
    logic        cal_done;
    logic [4:0][5:0] cal_codes;

    regs regs (
        .clk(clk_word), .rst_n(word_rst_n),
        .addr(reg_addr), .wdata(reg_wdata), .write(reg_write), .read(reg_read), .rdata(reg_rdata),
        .run(run), .prbs31(prbs31), .scan_free(scan_free), .scan_start(host_scan_start),
        .manual(manual), .manual_long(manual_long), .manual_cal(manual_cal),
        .manual_cdr_enable(manual_cdr_enable), .prbs_clear(prbs_clear),
        .proportional_shift(proportional_shift), .integral_shift(integral_shift),
        .cdr_code_write(cdr_code_write), .cdr_code_value(cdr_code_value),
        .roam(roam_register), .threshold(threshold_register),
        .trims(trim_registers),
        .scan_roam_first(scan_roam_first), .scan_roam_last(scan_roam_last),
        .scan_threshold_first(scan_threshold_first), .scan_threshold_last(scan_threshold_last),
        .scan_roam_step(scan_roam_step), .scan_threshold_step(scan_threshold_step),
        .scan_bits(scan_bits), .settle(settle), .timeout(timeout), .discard(discard),
        .cal_count(cal_count), .result_read(result_read),
        .state(state), .error(state == 4'd11), .traffic(state == 4'd10),
        .cal_failed(cal_failed), .long_chosen(long_chosen), .scan_ready(scan_ready),
        .scan_done(scan_done), .prbs_sync(prbs_sync), .error_step(error_step),
        .cdr_code(cdr_code), .scan_result(scan_result), .scan_result_roam(scan_result_roam),
        .scan_result_threshold(scan_result_threshold), .eye_area(eye_area),
        .prbs_bits(prbs_bits), .prbs_errors(prbs_errors),
        .area_short(area_short), .area_long(area_long),
        .trim_load(cal_done), .trim_values(cal_codes)
    );

    // sequencer
    logic        cal_start, lock_restart, sequence_scan_start, sequence_scanning;
    logic        sequence_cdr_enable, sequence_long, sequence_cal;
    logic        cdr_locked, scan_finished;

    sequencer sequencer (
        .clk(clk_word), .rst_n(word_rst_n), .run(run), .manual(manual),
        .settle(settle), .timeout(timeout), .cal_done(cal_done), .cdr_locked(cdr_locked),
        .scan_finished(scan_finished), .scan_area(eye_area),
        .state(state), .error_step(error_step), .cal_start(cal_start),
        .lock_restart(lock_restart), .scan_start(sequence_scan_start),
        .scanning(sequence_scanning), .cdr_enable(sequence_cdr_enable),
        .ctle_long(sequence_long), .ctle_cal(sequence_cal), .long_chosen(long_chosen),
        .area_short(area_short), .area_long(area_long)
    );

    // offset calibration
    logic cal_busy;

    offset_cal offset_cal (
        .clk(clk_word), .rst_n(word_rst_n), .start(cal_start), .cal_count(cal_count),
        .discard(discard), .data(data), .edges(edges), .monitor(monitor), .valid(valid),
        .codes(cal_codes), .failed(cal_failed), .busy(cal_busy), .done(cal_done)
    );

    // CDR
    logic cdr_moving;

    cdr_loop cdr_loop (
        .clk(clk_word), .rst_n(word_rst_n), .data(data), .edges(edges), .valid(valid),
        .enable(manual ? manual_cdr_enable : sequence_cdr_enable),
        .load(cdr_code_write && manual), .load_code(cdr_code_value),
        .proportional_shift(proportional_shift), .integral_shift(integral_shift),
        .lock_restart(lock_restart), .code(cdr_code), .moving(cdr_moving), .locked(cdr_locked)
    );

    // CTLE and trim codes, registered below
    logic            ctle_long_next, ctle_cal_next;
    logic [4:0][5:0] trims_next;
    logic            codes_differ;
    logic            code_change;

    assign ctle_long_next = manual ? manual_long : sequence_long;
    assign ctle_cal_next = manual ? manual_cal : sequence_cal;
    assign trims_next = cal_busy ? cal_codes : trim_registers;
    assign codes_differ = {ctle_long_next, ctle_cal_next, trims_next}
                          != {ctle_long, ctle_cal, trim_mon, trim_eo, trim_ee, trim_do, trim_de};

    // The eye scan hears of a code change a cycle after the outputs take it, which
    // keeps this 32-bit compare out of the scan's own next-state logic. Its discard
    // window then starts a cycle later, with the margin on the safe side.
    always_ff @(posedge clk_word or negedge word_rst_n) begin
        if (!word_rst_n)
            code_change <= 1'b0;
        else
            code_change <= codes_differ;
    end

    // eye scan
    logic [5:0] roam;
    logic [5:0] scan_threshold;
    logic       scanning;

    eye_scan eye_scan (
        .clk(clk_word), .rst_n(word_rst_n), .start(host_scan_start || sequence_scan_start),
        .free(scan_free || sequence_scanning),
        .roam_first(scan_roam_first), .roam_last(scan_roam_last),
        .threshold_first(scan_threshold_first), .threshold_last(scan_threshold_last),
        .roam_step(scan_roam_step), .threshold_step(scan_threshold_step),
        .bits(scan_bits), .discard(discard), .monitor(monitor), .paired(paired), .valid(valid),
        .result_read(result_read), .cdr_moving(cdr_moving), .code_change(code_change),
        .roam_rest(roam_register),
        .roam(roam), .threshold(scan_threshold), .scanning(scanning), .ready(scan_ready),
        .scan_done(scan_done), .finished(scan_finished), .result(scan_result),
        .result_roam(scan_result_roam), .result_threshold(scan_result_threshold),
        .area(eye_area)
    );

    // PRBS
    prbs_check prbs_check (
        .clk(clk_word), .rst_n(word_rst_n), .data(data), .valid(valid), .prbs31(prbs31),
        .clear(prbs_clear), .sync(prbs_sync), .bit_count(prbs_bits), .error_count(prbs_errors)
    );

    // interpolator codes
    logic [15:0] cdr_weights, monitor_weights;
    logic        cdr_sign_i, cdr_sign_q, monitor_sign_i, monitor_sign_q;

    pi_decode cdr_decode (
        .code(cdr_code), .weights(cdr_weights), .sign_i(cdr_sign_i), .sign_q(cdr_sign_q)
    );

    pi_decode monitor_decode (
        .code(cdr_code + roam), .weights(monitor_weights), .sign_i(monitor_sign_i),
        .sign_q(monitor_sign_q)
    );

    // output registers
    always_ff @(posedge clk_word or negedge word_rst_n) begin
        if (!word_rst_n) begin
            ctle_long <= 1'b0;
            ctle_cal <= 1'b0;
            trim_de <= '0;
            trim_do <= '0;
            trim_ee <= '0;
            trim_eo <= '0;
            trim_mon <= '0;
            thr <= '0;
            wc <= '0;
            sic <= 1'b0;
            sqc <= 1'b0;
            wm <= '0;
            sim <= 1'b0;
            sqm <= 1'b0;
        end else begin
            ctle_long <= ctle_long_next;
            ctle_cal <= ctle_cal_next;
            {trim_mon, trim_eo, trim_ee, trim_do, trim_de} <= trims_next;
            if (cal_busy)
                thr <= '0;
            else if (scanning)
                thr <= scan_threshold;
            else
                thr <= threshold_register;
            wc <= cdr_weights;
            sic <= cdr_sign_i;
            sqc <= cdr_sign_q;
            wm <= monitor_weights;
            sim <= monitor_sign_i;
            sqm <= monitor_sign_q;
        end
    end

endmodule
