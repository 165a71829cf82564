// Offset calibration: binary search of five sign-magnitude trims, all in step
//
// Each step sets the trial codes, discards bits for the DISCARD window, counts the
// ones among CAL_COUNT decisions of every slicer and then records one step of the
// search of scripts/trim_search.py (TrimSearch) for each slicer still searching.
// The first step at code 0 picks the sign, and the next five try the magnitude bits
// MSB first, keeping a bit while the density has not crossed to the other side. A
// slicer still one-sided at full scale ends with its fail bit set.
//
// Slicers: 0 de, 1 do, 2 ee, 3 eo, 4 mon.

module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] cal_count,
    input  logic [15:0] discard,
    input  logic [15:0] data,
    input  logic [15:0] edges,
    input  logic [7:0]  monitor,
    input  logic        valid,
    output logic [4:0][5:0] codes,
    output logic [4:0]  failed,
    output logic        busy,
    output logic        done
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] COUNT = 2'd2;
    localparam logic [1:0] RECORD = 2'd3;

    logic [1:0]  state;
    logic [15:0] wait_count;
    logic [15:0] remaining;
    logic [15:0] count;
    logic [15:0] ones [5];

    // search state of each slicer
    logic [4:0] has_sign;
    logic [4:0] negative;
    logic [4:0] finished;
    logic [4:0][4:0] magnitude;
    logic [4:0][2:0] bit_index;

    assign count = (cal_count == '0) ? 16'd1 : cal_count;
    assign busy = state != IDLE;

    // decisions of each slicer, oldest first
    logic [4:0][7:0] decisions;

    assign decisions[0] = {data[14], data[12], data[10], data[8], data[6], data[4], data[2], data[0]};
    assign decisions[1] = {data[15], data[13], data[11], data[9], data[7], data[5], data[3], data[1]};
    assign decisions[2] = {edges[15], edges[13], edges[11], edges[9], edges[7], edges[5], edges[3],
                           edges[1]};
    assign decisions[3] = {edges[14], edges[12], edges[10], edges[8], edges[6], edges[4], edges[2],
                           edges[0]};
    assign decisions[4] = monitor;

    // trial or final code
    always_comb begin
        for (int s = 0; s < 5; s++) begin
            if (!has_sign[s])
                codes[s] = '0;
            else if (finished[s])
                codes[s] = {negative[s], magnitude[s]};
            else
                codes[s] = {negative[s], magnitude[s] | (5'd1 << bit_index[s])};
        end
    end

    function automatic logic [3:0] count_ones(input logic [7:0] bits);
        count_ones = '0;
        for (int i = 0; i < 8; i++)
            count_ones = count_ones + {3'd0, bits[i]};
    endfunction

    // decisions taken this cycle
    logic [3:0] take;
    logic [7:0] take_mask;

    assign take = (remaining >= 16'd8) ? 4'd8 : remaining[3:0];
    assign take_mask = 8'((9'd1 << take) - 9'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            wait_count <= '0;
            remaining <= '0;
            done <= 1'b0;
            has_sign <= '0;
            negative <= '0;
            finished <= '0;
            failed <= '0;
            for (int s = 0; s < 5; s++) begin
                ones[s] <= '0;
                magnitude[s] <= '0;
                bit_index[s] <= '0;
            end
        end else begin
            done <= 1'b0;

            if (start) begin
                state <= SETTLE;
                wait_count <= discard;
                has_sign <= '0;
                negative <= '0;
                finished <= '0;
                failed <= '0;
                for (int s = 0; s < 5; s++) begin
                    magnitude[s] <= '0;
                    bit_index[s] <= 3'd4;
                end
            end else begin
                case (state)
                    SETTLE: begin
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 16'd1;
                        end else begin
                            state <= COUNT;
                            remaining <= count;
                            for (int s = 0; s < 5; s++)
                                ones[s] <= '0;
                        end
                    end

                    COUNT: begin
                        if (valid) begin
                            for (int s = 0; s < 5; s++)
                                ones[s] <= ones[s] + 16'(count_ones(decisions[s] & take_mask));
                            remaining <= remaining - 16'(take);
                            if (remaining <= 16'd8)
                                state <= RECORD;
                        end
                    end

                    RECORD: begin
                        for (int s = 0; s < 5; s++) begin
                            logic above;
                            logic below;
                            logic [4:0] kept;
                            above = {ones[s], 1'b0} > {1'b0, count};
                            below = {ones[s], 1'b0} < {1'b0, count};
                            kept = magnitude[s] | (5'd1 << bit_index[s]);
                            // sign from the untrimmed density, or done at an even split
                            if (!has_sign[s]) begin
                                has_sign[s] <= 1'b1;
                                negative[s] <= below;
                                finished[s] <= !(above || below);
                            end else if (!finished[s]) begin
                                if (!(negative[s] ? above : below))
                                    magnitude[s] <= kept;
                                if (bit_index[s] == 3'd0) begin
                                    finished[s] <= 1'b1;
                                    failed[s] <= kept == 5'd31 && (negative[s] ? below : above);
                                end else begin
                                    bit_index[s] <= bit_index[s] - 3'd1;
                                end
                            end
                        end
                        state <= SETTLE;
                        wait_count <= discard;
                    end

                    default: ;
                endcase

                // every slicer finished
                if (state != IDLE && finished == 5'b11111) begin
                    state <= IDLE;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
