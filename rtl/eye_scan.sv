// Eye scan: disagreements of the monitor with its own even data bit over a grid
//
// At each point (roam outer, threshold inner) we wait for the roam to arrive and for
// DISCARD cycles after the last roam, threshold, CTLE or trim change, then count
// disagreements over SCAN_BITS monitor bits. Host-paced, the count is held with ready
// set until the host reads it, while free-running the scan goes straight on. Both
// modes count the eye area, the points with no disagreement. The roam walks one code
// a cycle and only while the CDR code stays put, so the monitor code never steps by two.
//
// Every decision comes from registers: the roam's targets, the next grid point and the
// end of a point's count are prepared a cycle ahead, and each word's disagreements are
// counted in one cycle and added in the next, so a point ends a cycle after its last word.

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
    logic        settled;
    logic        no_discard;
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

    logic signed [6:0] point_goal;
    logic signed [6:0] rest_goal;
    logic signed [6:0] roam_target;
    logic signed [6:0] roam_now;
    logic              roam_arrived;
    logic              roam_moves;

    assign roam_target = scanning ? point_goal : rest_goal;
    assign roam_now = 7'(signed'(roam));
    assign roam_arrived = roam_now == roam_target;
    assign roam_moves = !roam_arrived && !cdr_moving;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            roam <= '0;
            rest_goal <= '0;
        end else begin
            rest_goal <= clamp_roam(roam_rest);
            if (roam_moves)
                roam <= (roam_now < roam_target) ? roam + 6'd1 : roam - 6'd1;
        end
    end

    // next grid point, prepared from registers a cycle ahead
    function automatic logic [7:0] step_value(input logic [5:0] value, input logic rising,
                                              input logic [3:0] step);
        logic [7:0] size;
        size = (step == '0) ? 8'd1 : 8'(step);
        if (rising)
            return 8'(signed'(value)) + size;
        return 8'(signed'(value)) - size;
    endfunction

    function automatic logic inside_grid(input logic [7:0] value, input logic rising,
                                         input logic [5:0] last);
        if (rising)
            return $signed(value) <= $signed(8'(signed'(last)));
        return $signed(value) >= $signed(8'(signed'(last)));
    endfunction

    logic              threshold_rising;
    logic              roam_rising;
    logic [7:0]        threshold_next;
    logic [7:0]        roam_next;
    logic [5:0]        threshold_after;
    logic [5:0]        roam_after;
    logic              threshold_more;
    logic              roam_more;
    logic signed [6:0] after_goal;

    assign threshold_next = step_value(threshold, threshold_rising, threshold_step);
    assign roam_next = step_value(roam_point, roam_rising, roam_step);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            threshold_rising <= 1'b0;
            roam_rising <= 1'b0;
            threshold_after <= '0;
            roam_after <= '0;
            threshold_more <= 1'b0;
            roam_more <= 1'b0;
            after_goal <= '0;
        end else begin
            threshold_rising <= $signed(threshold_last) >= $signed(threshold_first);
            roam_rising <= $signed(roam_last) >= $signed(roam_first);
            threshold_after <= threshold_next[5:0];
            roam_after <= roam_next[5:0];
            threshold_more <= inside_grid(threshold_next, threshold_rising, threshold_last);
            roam_more <= inside_grid(roam_next, roam_rising, roam_last);
            after_goal <= clamp_roam(roam_next[5:0]);
        end
    end

    // disagreements of each word, counted here and added in the next cycle
    // The last word of a point is flagged a word ahead, so its mask comes from registers.
    logic        last_word;
    logic        closing;
    logic [7:0]  take_mask;
    logic [3:0]  word_disagreements;
    logic [15:0] disagreements_next;
    logic        point_open;

    function automatic logic [3:0] count_ones(input logic [7:0] value);
        logic [3:0][1:0] pairs;
        logic [1:0][2:0] halves;
        for (int i = 0; i < 4; i++)
            pairs[i] = {1'b0, value[2*i]} + {1'b0, value[2*i+1]};
        for (int i = 0; i < 2; i++)
            halves[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
        return {1'b0, halves[0]} + {1'b0, halves[1]};
    endfunction

    assign take_mask = last_word ? 8'((9'd1 << remaining[3:0]) - 9'd1) : 8'hFF;

    always_comb begin
        logic [16:0] sum;
        sum = {1'b0, disagreements} + {13'd0, word_disagreements};
        disagreements_next = sum[16] ? 16'hFFFF : sum[15:0];
    end

    assign point_open = disagreements == '0 && word_disagreements == '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            word_disagreements <= '0;
        else if (state == COUNT && valid && !closing && !code_change)
            word_disagreements <= count_ones((monitor ^ paired) & take_mask);
        else
            word_disagreements <= '0;
    end

    // point sequence
    // `settled` is settle_count == 0, worked out as the count is loaded, so no wide
    // compare sits in front of the state.
    assign no_discard = discard == '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            settle_count <= '0;
            settled <= 1'b1;
            remaining <= '0;
            last_word <= 1'b0;
            closing <= 1'b0;
            disagreements <= '0;
            area_count <= '0;
            roam_point <= '0;
            point_goal <= '0;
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

            if (roam_moves || code_change) begin
                settle_count <= discard;
                settled <= no_discard;
            end else if (!settled) begin
                settle_count <= settle_count - 16'd1;
                settled <= settle_count == 16'd1;
            end

            if (start) begin
                state <= SETTLE;
                roam_point <= roam_first;
                point_goal <= clamp_roam(roam_first);
                threshold <= threshold_first;
                settle_count <= discard;
                settled <= no_discard;
                area_count <= '0;
                ready <= 1'b0;
                scan_done <= 1'b0;
            end else begin
                case (state)
                    SETTLE: begin
                        if (roam_arrived && settled) begin
                            state <= COUNT;
                            remaining <= (bits == '0) ? 16'd1 : bits;
                            last_word <= bits <= 16'd8;
                            closing <= 1'b0;
                            disagreements <= '0;
                        end
                    end

                    COUNT: begin
                        // a CTLE or trim change spoils the point, so it starts again
                        if (code_change) begin
                            state <= SETTLE;
                        end else begin
                            disagreements <= disagreements_next;
                            if (closing) begin
                                result <= disagreements_next;
                                result_roam <= roam_point;
                                result_threshold <= threshold;
                                if (point_open)
                                    area_count <= area_count + 16'd1;
                                state <= PRESENT;
                                ready <= !free;
                            end else if (valid) begin
                                remaining <= remaining - 16'd8;
                                last_word <= remaining <= 16'd16;
                                closing <= last_word;
                            end
                        end
                    end

                    PRESENT: begin
                        if (free || result_read) begin
                            ready <= 1'b0;
                            if (threshold_more) begin
                                threshold <= threshold_after;
                                settle_count <= discard;
                                settled <= no_discard;
                                state <= SETTLE;
                            end else if (roam_more) begin
                                roam_point <= roam_after;
                                point_goal <= after_goal;
                                threshold <= threshold_first;
                                settle_count <= discard;
                                settled <= no_discard;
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
