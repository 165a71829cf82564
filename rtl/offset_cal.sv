// Offset calibration: binary search of five sign-magnitude trims, all in step
//
// Each step sets the trial codes, discards bits for the DISCARD window, counts the
// ones among CAL_COUNT decisions of every slicer and then records one step of the
// search of scripts/trim_search.py (TrimSearch) for each slicer still searching.
// The first step at code 0 picks the sign, and the next five try the magnitude bits
// MSB first, keeping a bit while the density has not crossed to the other side. A
// slicer still one-sided at full scale ends with its fail bit set.
//
// Every word's ones are counted into a register and added a cycle later, into a
// balance that starts at -count - 1 and gains two for each one. Its sign and an
// all-ones test then say which side of one half the density fell, with no compare.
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

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] COUNT = 3'd2;
    localparam logic [2:0] RECORD = 3'd3;
    localparam logic [2:0] TOTAL = 3'd4;

    logic [2:0]  state;
    logic [15:0] wait_count;
    logic        settled;
    logic [15:0] count;

    // words still to count, and the decisions taken from the next: all eight, or the tail
    logic [12:0] words_left;
    logic [2:0]  tail;
    logic        whole;
    logic        last;
    logic [7:0]  take_mask;

    // ones of every slicer, kept as 2 * ones - count - 1
    logic [4:0][3:0] counted;
    logic        adding;
    logic [16:0] balance [5];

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

    function automatic logic [7:0] mask_of(input logic more, input logic [2:0] bits);
        mask_of = more ? 8'hFF : 8'((8'd1 << bits) - 8'd1);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            wait_count <= '0;
            settled <= 1'b0;
            words_left <= '0;
            tail <= '0;
            whole <= 1'b0;
            last <= 1'b0;
            take_mask <= '0;
            counted <= '0;
            adding <= 1'b0;
            done <= 1'b0;
            has_sign <= '0;
            negative <= '0;
            finished <= '0;
            failed <= '0;
            for (int s = 0; s < 5; s++) begin
                balance[s] <= '0;
                magnitude[s] <= '0;
                bit_index[s] <= '0;
            end
        end else begin
            done <= 1'b0;

            // ones of each word, added a cycle later
            adding <= state == COUNT && valid;
            for (int s = 0; s < 5; s++) begin
                counted[s] <= count_ones(decisions[s] & take_mask);
                if (adding)
                    balance[s] <= balance[s] + {12'd0, counted[s], 1'b0};
            end

            if (start) begin
                state <= SETTLE;
                wait_count <= discard;
                settled <= discard == '0;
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
                        if (!settled) begin
                            wait_count <= wait_count - 16'd1;
                            settled <= wait_count == 16'd1;
                        end else begin
                            state <= COUNT;
                            words_left <= count[15:3];
                            tail <= count[2:0];
                            whole <= count[15:3] != '0;
                            take_mask <= mask_of(count[15:3] != '0, count[2:0]);
                            last <= count[15:3] == '0 || count == 16'd8;
                            for (int s = 0; s < 5; s++)
                                balance[s] <= {1'b1, ~count};
                        end
                    end

                    COUNT: begin
                        if (valid) begin
                            if (whole) begin
                                words_left <= words_left - 13'd1;
                                whole <= words_left != 13'd1;
                                take_mask <= mask_of(words_left != 13'd1, tail);
                                last <= words_left == 13'd1 || (words_left == 13'd2 && tail == '0);
                            end
                            if (last)
                                state <= TOTAL;
                        end
                    end

                    // the last word's ones land in the balance
                    TOTAL: state <= RECORD;

                    RECORD: begin
                        for (int s = 0; s < 5; s++) begin
                            logic above;
                            logic below;
                            logic [4:0] kept;
                            above = !balance[s][16];
                            below = balance[s][16] && !(&balance[s]);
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
                        settled <= discard == '0;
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
