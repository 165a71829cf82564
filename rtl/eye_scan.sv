// Eye scan: disagreements of the monitor with its own even data bit over a grid
//
// At each point (roam outer, threshold inner) we wait for the roam to arrive and for
// DISCARD cycles after the last roam, threshold, CTLE or trim change, then count
// disagreements over SCAN_BITS monitor bits. Host-paced, the count is held with ready
// set until the host reads it, while free-running the scan goes straight on. Both
// modes count the eye area, the points with no disagreement. The roam walks one code
// a cycle and only while the CDR code stays put, so the monitor code never steps by two.

module eye_scan (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        free,
    input  logic [5:0]  roam_first,
    input  logic [5:0]  roam_last,
    input  logic [5:0]  threshold_first,
    input  logic [5:0]  threshold_last,
    input  logic [3:0]  roam_step,
    input  logic [3:0]  threshold_step,
    input  logic [15:0] bits,
    input  logic [15:0] discard,
    input  logic [7:0]  monitor,
    input  logic [7:0]  paired,
    input  logic        valid,
    input  logic        result_read,
    input  logic        cdr_moving,
    input  logic        code_change,
    input  logic [5:0]  roam_rest,
    output logic [5:0]  roam,
    output logic [5:0]  threshold,
    output logic        scanning,
    output logic        ready,
    output logic        scan_done,
    output logic        finished,
    output logic [15:0] result,
    output logic [5:0]  result_roam,
    output logic [5:0]  result_threshold,
    output logic [15:0] area
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] COUNT = 2'd2;
    localparam logic [1:0] PRESENT = 2'd3;

    logic [1:0]  state;
    logic [15:0] settle_count;
    logic [15:0] remaining;
    logic [15:0] disagreements;
    logic [15:0] area_count;
    logic [5:0]  roam_point;

    assign scanning = state != IDLE;

    // roam walk
    function automatic logic signed [6:0] clamp_roam(input logic [5:0] value);
        logic signed [6:0] wide;
        wide = 7'(signed'(value));
        if (wide > 7'sd16)
            return 7'sd16;
        if (wide < -7'sd16)
            return -7'sd16;
        return wide;
    endfunction

    logic signed [6:0] roam_target;
    logic signed [6:0] roam_now;
    logic              roam_moves;

    assign roam_target = scanning ? clamp_roam(roam_point) : clamp_roam(roam_rest);
    assign roam_now = 7'(signed'(roam));
    assign roam_moves = roam_now != roam_target && !cdr_moving;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            roam <= '0;
        else if (roam_moves)
            roam <= (roam_now < roam_target) ? roam + 6'd1 : roam - 6'd1;
    end

    // next grid point
    function automatic logic [7:0] step_value(input logic [5:0] value, input logic [5:0] first,
                                              input logic [5:0] last, input logic [3:0] step);
        logic [7:0] size;
        size = (step == '0) ? 8'd1 : 8'(step);
        if ($signed(last) >= $signed(first))
            return 8'(signed'(value)) + size;
        return 8'(signed'(value)) - size;
    endfunction

    function automatic logic inside_grid(input logic [7:0] value, input logic [5:0] first,
                                         input logic [5:0] last);
        if ($signed(last) >= $signed(first))
            return $signed(value) <= $signed(8'(signed'(last)));
        return $signed(value) >= $signed(8'(signed'(last)));
    endfunction

    logic [7:0] threshold_next;
    logic [7:0] roam_next;
    logic       threshold_more;
    logic       roam_more;

    assign threshold_next = step_value(threshold, threshold_first, threshold_last, threshold_step);
    assign roam_next = step_value(roam_point, roam_first, roam_last, roam_step);
    assign threshold_more = inside_grid(threshold_next, threshold_first, threshold_last);
    assign roam_more = inside_grid(roam_next, roam_first, roam_last);

    // disagreements taken this cycle
    logic [3:0]  take;
    logic [7:0]  take_mask;
    logic [15:0] disagreements_next;

    assign take = (remaining >= 16'd8) ? 4'd8 : remaining[3:0];
    assign take_mask = 8'((9'd1 << take) - 9'd1);

    always_comb begin
        logic [16:0] sum;
        sum = {1'b0, disagreements};
        for (int i = 0; i < 8; i++)
            sum = sum + {16'd0, (monitor[i] ^ paired[i]) & take_mask[i]};
        disagreements_next = sum[16] ? 16'hFFFF : sum[15:0];
    end

    // point sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            settle_count <= '0;
            remaining <= '0;
            disagreements <= '0;
            area_count <= '0;
            roam_point <= '0;
            threshold <= '0;
            ready <= 1'b0;
            scan_done <= 1'b0;
            finished <= 1'b0;
            result <= '0;
            result_roam <= '0;
            result_threshold <= '0;
            area <= '0;
        end else begin
            finished <= 1'b0;

            if (roam_moves || code_change)
                settle_count <= discard;
            else if (settle_count != '0)
                settle_count <= settle_count - 16'd1;

            if (start) begin
                state <= SETTLE;
                roam_point <= roam_first;
                threshold <= threshold_first;
                settle_count <= discard;
                area_count <= '0;
                ready <= 1'b0;
                scan_done <= 1'b0;
            end else begin
                case (state)
                    SETTLE: begin
                        if (roam_now == roam_target && settle_count == '0) begin
                            state <= COUNT;
                            remaining <= (bits == '0) ? 16'd1 : bits;
                            disagreements <= '0;
                        end
                    end

                    COUNT: begin
                        // a CTLE or trim change spoils the point, so it starts again
                        if (code_change) begin
                            state <= SETTLE;
                        end else if (valid) begin
                            disagreements <= disagreements_next;
                            remaining <= remaining - 16'(take);
                            if (remaining <= 16'd8) begin
                                result <= disagreements_next;
                                result_roam <= roam_point;
                                result_threshold <= threshold;
                                if (disagreements_next == '0)
                                    area_count <= area_count + 16'd1;
                                state <= PRESENT;
                                ready <= !free;
                            end
                        end
                    end

                    PRESENT: begin
                        if (free || result_read) begin
                            ready <= 1'b0;
                            if (threshold_more) begin
                                threshold <= threshold_next[5:0];
                                settle_count <= discard;
                                state <= SETTLE;
                            end else if (roam_more) begin
                                roam_point <= roam_next[5:0];
                                threshold <= threshold_first;
                                settle_count <= discard;
                                state <= SETTLE;
                            end else begin
                                state <= IDLE;
                                area <= area_count;
                                scan_done <= 1'b1;
                                finished <= 1'b1;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
