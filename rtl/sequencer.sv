// Power-up sequencer: settle, calibrate, lock, choose the CTLE setting, recalibrate, lock
//
// The CTLE choice relocks and scans the grid free-running in the short and then the
// long setting, and keeps long unless its eye area is smaller. Every wait counts
// units of 1,024 cycles and ends in ERROR after TIMEOUT units, with the state that
// timed out kept in error_step. Clearing run, or setting manual, returns to IDLE.
// Each state loads its count of units (SETTLE or TIMEOUT) into a down-counter in
// its first cycle and flags the end in a register, so no wide compare sits in
// front of the state register. The strobes and codes leave through registers, a
// cycle after the state.

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        manual,
    input  logic [15:0] settle,
    input  logic [15:0] timeout,
    input  logic        cal_done,
    input  logic        cdr_locked,
    input  logic        scan_finished,
    input  logic [15:0] scan_area,
    output logic [3:0]  state,
    output logic [3:0]  error_step,
    output logic        cal_start,
    output logic        lock_restart,
    output logic        scan_start,
    output logic        scanning,
    output logic        cdr_enable,
    output logic        ctle_long,
    output logic        ctle_cal,
    output logic        long_chosen,
    output logic [15:0] area_short,
    output logic [15:0] area_long
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] SETTLE = 4'd1;
    localparam logic [3:0] CALIBRATE = 4'd2;
    localparam logic [3:0] LOCK = 4'd3;
    localparam logic [3:0] SHORT_LOCK = 4'd4;
    localparam logic [3:0] SHORT_SCAN = 4'd5;
    localparam logic [3:0] LONG_LOCK = 4'd6;
    localparam logic [3:0] LONG_SCAN = 4'd7;
    localparam logic [3:0] RECALIBRATE = 4'd8;
    localparam logic [3:0] RELOCK = 4'd9;
    localparam logic [3:0] TRAFFIC = 4'd10;
    localparam logic [3:0] ERROR = 4'd11;

    logic        entry;
    logic [9:0]  prescale;
    logic        unit_end;
    logic [15:0] units_left;
    logic        expired;
    logic        waiting;
    logic        timed_out;
    logic [3:0]  next_state;

    // CTLE choice: long unless its area is smaller. The areas are compared a nibble
    // at a time into registers, so no 16-bit carry chain sits in front of one.
    logic [3:0] nibble_above;
    logic [3:0] nibble_equal;

    always_comb begin
        long_chosen = 1'b1;
        for (int n = 0; n < 4; n++)
            long_chosen = nibble_above[n] || (nibble_equal[n] && long_chosen);
    end

    assign waiting = state >= CALIBRATE && state <= RELOCK;
    assign timed_out = waiting && !entry && expired;

    // strobes and codes of each state, registered, so they follow the state by a
    // cycle; transitions wait out that cycle too, so a lock flag from before the
    // restart is never taken
    logic entered;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            entered <= 1'b0;
            cal_start <= 1'b0;
            lock_restart <= 1'b0;
            scan_start <= 1'b0;
            scanning <= 1'b0;
            ctle_cal <= 1'b0;
            cdr_enable <= 1'b0;
            ctle_long <= 1'b0;
        end else begin
            entered <= entry;
            cal_start <= entry && (state == CALIBRATE || state == RECALIBRATE);
            lock_restart <= entry && (state == LOCK || state == SHORT_LOCK || state == LONG_LOCK
                                      || state == RELOCK);
            scan_start <= entry && (state == SHORT_SCAN || state == LONG_SCAN);
            scanning <= state == SHORT_SCAN || state == LONG_SCAN;
            ctle_cal <= state == CALIBRATE || state == RECALIBRATE;
            cdr_enable <= (state >= LOCK && state <= LONG_SCAN) || state == RELOCK
                          || state == TRAFFIC;
            if (state == LONG_LOCK || state == LONG_SCAN)
                ctle_long <= 1'b1;
            else if (state >= RECALIBRATE && state <= TRAFFIC)
                ctle_long <= long_chosen;
            else
                ctle_long <= 1'b0;
        end
    end

    always_comb begin
        next_state = state;
        case (state)
            IDLE:        if (run) next_state = SETTLE;
            SETTLE:      if (expired && !entry) next_state = CALIBRATE;
            CALIBRATE:   if (cal_done) next_state = LOCK;
            LOCK:        if (cdr_locked) next_state = SHORT_LOCK;
            SHORT_LOCK:  if (cdr_locked) next_state = SHORT_SCAN;
            SHORT_SCAN:  if (scan_finished) next_state = LONG_LOCK;
            LONG_LOCK:   if (cdr_locked) next_state = LONG_SCAN;
            LONG_SCAN:   if (scan_finished) next_state = RECALIBRATE;
            RECALIBRATE: if (cal_done) next_state = RELOCK;
            RELOCK:      if (cdr_locked) next_state = TRAFFIC;
            default:     ;
        endcase
        if ((entry || entered) && waiting)
            next_state = state;
        if (timed_out)
            next_state = ERROR;
        if (!run || manual)
            next_state = IDLE;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            entry <= 1'b0;
            prescale <= '0;
            unit_end <= 1'b0;
            units_left <= '0;
            expired <= 1'b0;
            error_step <= '0;
            nibble_above <= '0;
            nibble_equal <= '0;
            area_short <= '0;
            area_long <= '0;
        end else begin
            state <= next_state;
            entry <= next_state != state;

            // wait of the state just entered
            // unit_end and expired are prescale == 1023 and units_left == 0, set a
            // cycle ahead
            if (entry) begin
                prescale <= '0;
                unit_end <= 1'b0;
                units_left <= state == SETTLE ? settle : timeout;
                expired <= (state == SETTLE ? settle : timeout) == '0;
            end else begin
                prescale <= prescale + 10'd1;
                unit_end <= prescale == 10'd1022;
                if (unit_end && !expired) begin
                    units_left <= units_left - 16'd1;
                    expired <= units_left == 16'd1;
                end
            end

            if (timed_out)
                error_step <= state;

            if (state == SHORT_SCAN && scan_finished)
                area_short <= scan_area;
            if (state == LONG_SCAN && scan_finished) begin
                area_long <= scan_area;
                for (int n = 0; n < 4; n++) begin
                    nibble_above[n] <= scan_area[4*n +: 4] > area_short[4*n +: 4];
                    nibble_equal[n] <= scan_area[4*n +: 4] == area_short[4*n +: 4];
                end
            end
        end
    end

endmodule
