// Case bookkeeping and the register port, shared by the logic benches

// register addresses
localparam logic [4:0] CONTROL = 5'h00, STATUS = 5'h01, ERROR_STEP = 5'h02, CDR_GAIN = 5'h03;
localparam logic [4:0] CDR_CODE = 5'h04, ROAM = 5'h05, THRESHOLD = 5'h06, TRIM_DE = 5'h07;
localparam logic [4:0] SCAN_ROAM = 5'h0C, SCAN_THRESHOLD = 5'h0D, SCAN_STEP = 5'h0E;
localparam logic [4:0] SCAN_BITS = 5'h0F, SCAN_RESULT = 5'h10, SCAN_POINT = 5'h11;
localparam logic [4:0] EYE_AREA = 5'h12, PRBS_BITS_LO = 5'h13, PRBS_ERRORS_LO = 5'h15;
localparam logic [4:0] SETTLE = 5'h17, TIMEOUT = 5'h18, DISCARD = 5'h19, CAL_COUNT = 5'h1A;
localparam logic [4:0] AREA_SHORT = 5'h1B, AREA_LONG = 5'h1C;

// CONTROL bits
localparam logic [15:0] RUN = 16'h0001, PRBS31 = 16'h0002, SCAN_FREE = 16'h0004;
localparam logic [15:0] SCAN_START = 16'h0008, MANUAL = 16'h0010, LONG = 16'h0020;
localparam logic [15:0] CDR_ENABLE = 16'h0080, PRBS_CLEAR = 16'h0100;
localparam logic [15:0] TRACKING = MANUAL | CDR_ENABLE | LONG;

// sequencer states
localparam int IDLE = 0, CALIBRATE = 2, LOCK = 3, SHORT_LOCK = 4, SHORT_SCAN = 5;
localparam int LONG_LOCK = 6, LONG_SCAN = 7, RECALIBRATE = 8, RELOCK = 9, TRAFFIC = 10;
localparam int ERROR = 11;

localparam real TRIM_MV = 1.3;

int    cases = 0;
int    failures = 0;
int    case_errors = 0;
string case_name;

// cases
task automatic begin_case(string name);
    case_name = name;
    case_errors = 0;
endtask

task automatic check(logic condition, string detail);
    if (!condition) begin
        case_errors++;
        if (case_errors <= 5)
            $display("  %s: %s", case_name, detail);
    end
endtask

task automatic end_case();
    cases++;
    if (case_errors == 0) begin
        $display("PASS %s", case_name);
    end else begin
        failures++;
        $display("FAIL %s (%0d checks)", case_name, case_errors);
    end
endtask

// register port
task automatic write_register(logic [4:0] address, logic [15:0] value);
    @(negedge clk_word);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
endtask

// the read data leaves its register two clk_word edges after the address is taken
task automatic read_register(logic [4:0] address, output logic [15:0] value);
    @(negedge clk_word);
    reg_addr = address;
    reg_read = 1'b1;
    @(negedge clk_word);
    reg_read = 1'b0;
    @(negedge clk_word);
    value = reg_rdata;
endtask

task automatic cycles(int count);
    repeat (count) @(posedge clk_word);
endtask

task automatic wait_state(int target, int limit, output logic reached);
    reached = 1'b0;
    for (int k = 0; k < limit && !reached; k++) begin
        @(posedge clk_word);
        reached = dut.state == 4'(target);
    end
endtask

task automatic wait_status(int bit_index, int limit, output logic reached);
    logic [15:0] status;
    reached = 1'b0;
    for (int k = 0; k < limit && !reached; k++) begin
        read_register(STATUS, status);
        reached = status[bit_index];
    end
endtask


function automatic int signed6(logic [5:0] value);
    return value[5] ? int'(value) - 64 : int'(value);
endfunction

function automatic int trim_code(logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
endfunction

// a trim within two steps of the slicer's offset
function automatic logic trim_fits(logic [5:0] code, real offset_mv);
    real residual;
    residual = offset_mv - real'(trim_code(code)) * TRIM_MV;
    return residual < 2.0 * TRIM_MV && residual > -2.0 * TRIM_MV;
endfunction

// lock in manual mode
task automatic manual_lock(logic [15:0] extra, output logic locked);
    write_register(CONTROL, TRACKING | extra);
    locked = 1'b0;
    for (int k = 0; k < 20000 && !locked; k++) begin
        @(posedge clk_word);
        locked = dut.cdr_locked;
    end
endtask

// cycles of the last power-up spent in SHORT_SCAN
int scan_cycles;

// full power-up sequence; returns the trims of both calibrations
task automatic power_up(int limit, output logic reached, output int calibrations,
                        output logic [4:0][5:0] first_trims, output logic second_long,
                        output logic second_cal);
    calibrations = 0;
    second_long = 1'b0;
    second_cal = 1'b0;
    write_register(SETTLE, 16'd1);
    write_register(CAL_COUNT, 16'd63);
    write_register(CONTROL, RUN);
    reached = 1'b0;
    scan_cycles = 0;
    for (int k = 0; k < limit && !reached; k++) begin
        @(posedge clk_word);
        if (dut.state == 4'(SHORT_SCAN))
            scan_cycles++;
        if (dut.cal_done) begin
            calibrations++;
            if (calibrations == 1)
                first_trims = dut.cal_codes;
        end
        if (dut.cal_done && calibrations == 2) begin
            second_long = ctle_long;
            second_cal = ctle_cal;
        end
        reached = dut.state == 4'(TRAFFIC) || dut.state == 4'(ERROR);
    end
    reached = dut.state == 4'(TRAFFIC);
endtask
