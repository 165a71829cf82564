// Register file of the host port, synchronous to clk_word
//
// The port's address, data and strobes are registered as they arrive, and every
// write, strobe and read acts on those registers a cycle later. The read data is
// registered too, so reg_rdata shows the register addressed two cycles before. We
// keep every gate off the pins because the host takes 40 % of the cycle on each
// side (register_share in the SDC), which leaves no room for a decoder or a mux.

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    input  logic        read,
    output logic [15:0] rdata,

    // control
    output logic        run,
    output logic        prbs31,
    output logic        scan_free,
    output logic        scan_start,
    output logic        manual,
    output logic        manual_long,
    output logic        manual_cal,
    output logic        manual_cdr_enable,
    output logic        prbs_clear,
    output logic [3:0]  proportional_shift,
    output logic [3:0]  integral_shift,
    output logic        cdr_code_write,
    output logic [5:0]  cdr_code_value,
    output logic [5:0]  roam,
    output logic [5:0]  threshold,
    output logic [4:0][5:0] trims,
    output logic [5:0]  scan_roam_first,
    output logic [5:0]  scan_roam_last,
    output logic [5:0]  scan_threshold_first,
    output logic [5:0]  scan_threshold_last,
    output logic [3:0]  scan_roam_step,
    output logic [3:0]  scan_threshold_step,
    output logic [15:0] scan_bits,
    output logic [15:0] settle,
    output logic [15:0] timeout,
    output logic [15:0] discard,
    output logic [15:0] cal_count,
    output logic        result_read,

    // status
    input  logic [3:0]  state,
    input  logic        error,
    input  logic        traffic,
    input  logic [4:0]  cal_failed,
    input  logic        long_chosen,
    input  logic        scan_ready,
    input  logic        scan_done,
    input  logic        prbs_sync,
    input  logic [3:0]  error_step,
    input  logic [5:0]  cdr_code,
    input  logic [15:0] scan_result,
    input  logic [5:0]  scan_result_roam,
    input  logic [5:0]  scan_result_threshold,
    input  logic [15:0] eye_area,
    input  logic [31:0] prbs_bits,
    input  logic [31:0] prbs_errors,
    input  logic [15:0] area_short,
    input  logic [15:0] area_long,
    input  logic        trim_load,
    input  logic [4:0][5:0] trim_values
);

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] STATUS = 5'h01;
    localparam logic [4:0] ERROR_STEP = 5'h02;
    localparam logic [4:0] CDR_GAIN = 5'h03;
    localparam logic [4:0] CDR_CODE = 5'h04;
    localparam logic [4:0] ROAM = 5'h05;
    localparam logic [4:0] THRESHOLD = 5'h06;
    localparam logic [4:0] TRIM_DE = 5'h07;
    localparam logic [4:0] TRIM_MON = 5'h0B;
    localparam logic [4:0] SCAN_ROAM = 5'h0C;
    localparam logic [4:0] SCAN_THRESHOLD = 5'h0D;
    localparam logic [4:0] SCAN_STEP = 5'h0E;
    localparam logic [4:0] SCAN_BITS = 5'h0F;
    localparam logic [4:0] SCAN_RESULT = 5'h10;
    localparam logic [4:0] SCAN_POINT = 5'h11;
    localparam logic [4:0] EYE_AREA = 5'h12;
    localparam logic [4:0] PRBS_BITS_LO = 5'h13;
    localparam logic [4:0] PRBS_BITS_HI = 5'h14;
    localparam logic [4:0] PRBS_ERRORS_LO = 5'h15;
    localparam logic [4:0] PRBS_ERRORS_HI = 5'h16;
    localparam logic [4:0] SETTLE = 5'h17;
    localparam logic [4:0] TIMEOUT = 5'h18;
    localparam logic [4:0] DISCARD = 5'h19;
    localparam logic [4:0] CAL_COUNT = 5'h1A;
    localparam logic [4:0] AREA_SHORT = 5'h1B;
    localparam logic [4:0] AREA_LONG = 5'h1C;

    logic [15:0] control;
    logic [2:0]  trim_index;

    // port, registered as it arrives
    logic [4:0]  address;
    logic [15:0] value;
    logic        writing;
    logic        code_writing;
    logic        result_reading;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            address <= '0;
            value <= '0;
            writing <= 1'b0;
            code_writing <= 1'b0;
            result_reading <= 1'b0;
        end else begin
            address <= addr;
            value <= wdata;
            writing <= write;
            code_writing <= write && addr == CDR_CODE;
            result_reading <= read && addr == SCAN_RESULT;
        end
    end

    assign trim_index = address[2:0] - TRIM_DE[2:0];

    assign run = control[0];
    assign prbs31 = control[1];
    assign scan_free = control[2];
    assign manual = control[4];
    assign manual_long = control[5];
    assign manual_cal = control[6];
    assign manual_cdr_enable = control[7];

    // The two strobes that reach other blocks are decoded from the pins, so the
    // address register's fanout stays out of the CDR's and the scan's paths.
    assign cdr_code_write = code_writing;
    assign cdr_code_value = value[5:0];
    assign result_read = result_reading;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control <= '0;
            scan_start <= 1'b0;
            prbs_clear <= 1'b0;
            proportional_shift <= 4'd5;
            integral_shift <= 4'd12;
            roam <= '0;
            threshold <= '0;
            trims <= '0;
            scan_roam_first <= 6'h30;
            scan_roam_last <= 6'h10;
            scan_threshold_first <= 6'h24;
            scan_threshold_last <= 6'h1C;
            scan_roam_step <= 4'd4;
            scan_threshold_step <= 4'd8;
            scan_bits <= 16'd256;
            settle <= 16'd13;
            timeout <= 16'd16;
            // 8 ns output register + 40 ns settling + 8.5 ns deserialiser + 8 ns gearbox
            // + 8 ns counter register = 72.5 ns, so 10 cycles; 12 leaves about 20 ns spare
            discard <= 16'd12;
            cal_count <= 16'd255;
        end else begin
            scan_start <= writing && address == CONTROL && value[3];
            prbs_clear <= writing && address == CONTROL && value[8];

            if (trim_load)
                trims <= trim_values;

            if (writing) begin
                case (address)
                    CONTROL:        control <= value & 16'h00F7;
                    CDR_GAIN:       {integral_shift, proportional_shift} <= value[7:0];
                    ROAM:           roam <= value[5:0];
                    THRESHOLD:      threshold <= value[5:0];
                    SCAN_ROAM:      {scan_roam_last, scan_roam_first} <= {value[13:8], value[5:0]};
                    SCAN_THRESHOLD: {scan_threshold_last, scan_threshold_first} <= {value[13:8], value[5:0]};
                    SCAN_STEP:      {scan_threshold_step, scan_roam_step} <= value[7:0];
                    SCAN_BITS:      scan_bits <= value;
                    SETTLE:         settle <= value;
                    TIMEOUT:        timeout <= value;
                    DISCARD:        discard <= value;
                    CAL_COUNT:      cal_count <= value;
                    default:
                        if (address >= TRIM_DE && address <= TRIM_MON)
                            trims[trim_index] <= value[5:0];
                endcase
            end
        end
    end

    // reads
    logic [15:0] selected;

    always_comb begin
        selected = '0;
        case (address)
            CONTROL:        selected = control;
            STATUS:         selected = {1'b0, prbs_sync, scan_done, scan_ready, long_chosen, cal_failed,
                                        traffic, error, state};
            ERROR_STEP:     selected = {12'd0, error_step};
            CDR_GAIN:       selected = {8'd0, integral_shift, proportional_shift};
            CDR_CODE:       selected = {10'd0, cdr_code};
            ROAM:           selected = {10'd0, roam};
            THRESHOLD:      selected = {10'd0, threshold};
            SCAN_ROAM:      selected = {2'd0, scan_roam_last, 2'd0, scan_roam_first};
            SCAN_THRESHOLD: selected = {2'd0, scan_threshold_last, 2'd0, scan_threshold_first};
            SCAN_STEP:      selected = {8'd0, scan_threshold_step, scan_roam_step};
            SCAN_BITS:      selected = scan_bits;
            SCAN_RESULT:    selected = scan_result;
            SCAN_POINT:     selected = {2'd0, scan_result_threshold, 2'd0, scan_result_roam};
            EYE_AREA:       selected = eye_area;
            PRBS_BITS_LO:   selected = prbs_bits[15:0];
            PRBS_BITS_HI:   selected = prbs_bits[31:16];
            PRBS_ERRORS_LO: selected = prbs_errors[15:0];
            PRBS_ERRORS_HI: selected = prbs_errors[31:16];
            SETTLE:         selected = settle;
            TIMEOUT:        selected = timeout;
            DISCARD:        selected = discard;
            CAL_COUNT:      selected = cal_count;
            AREA_SHORT:     selected = area_short;
            AREA_LONG:      selected = area_long;
            default:
                if (address >= TRIM_DE && address <= TRIM_MON)
                    selected = {10'd0, trims[trim_index]};
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else
            rdata <= selected;
    end

endmodule
