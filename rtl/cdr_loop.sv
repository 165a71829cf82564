// Second-order bang-bang CDR: Alexander votes to a 6-bit interpolator code
//
// Each word gives up to 16 votes, +1 where the edge sample equals the bit before it
// (the clock is early, so the code rises) and -1 where it equals the bit after it.
// The vote sum, scaled by the proportional shift, and an integral of it, scaled by
// the integral shift, move a phase of 6 code bits and 12 fraction bits. The step is
// clamped to one code, so the code moves at most one code per cycle.

module cdr_loop #(
    parameter int FRACTION = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data,
    input  logic [15:0] edges,
    input  logic        valid,
    input  logic        enable,
    input  logic        load,
    input  logic [5:0]  load_code,
    input  logic [3:0]  proportional_shift,
    input  logic [3:0]  integral_shift,
    input  logic        lock_restart,
    output logic [5:0]  code,
    output logic        moving,
    output logic        locked
);

    localparam int WIDTH = FRACTION + 8;
    localparam logic signed [WIDTH-1:0] ONE_CODE = WIDTH'(1) <<< FRACTION;

    // votes, counted as a tree: a sum run bit by bit is a 16-adder chain
    logic              last_bit;
    logic signed [5:0] votes;
    logic [4:0]        transitions;
    logic [15:0]       earlier;
    logic [15:0]       changed;
    logic [15:0]       early;

    function automatic logic [4:0] count_ones(input logic [15:0] bits);
        logic [7:0][1:0] pairs;
        logic [3:0][2:0] quads;
        logic [1:0][3:0] halves;
        for (int i = 0; i < 8; i++)
            pairs[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i+1]};
        for (int i = 0; i < 4; i++)
            quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
        for (int i = 0; i < 2; i++)
            halves[i] = {1'b0, quads[2*i]} + {1'b0, quads[2*i+1]};
        return {1'b0, halves[0]} + {1'b0, halves[1]};
    endfunction

    assign earlier = {data[14:0], last_bit};
    assign changed = earlier ^ data;
    assign early = changed & ~(edges ^ earlier);
    assign transitions = count_ones(changed);
    assign votes = signed'({count_ones(early), 1'b0} - {1'b0, transitions});

    // loop filter
    logic signed [WIDTH-1:0] scaled;
    logic signed [WIDTH-1:0] proportional;
    logic signed [WIDTH-1:0] integral;
    logic signed [WIDTH-1:0] integral_next;
    logic signed [WIDTH-1:0] step;
    logic [FRACTION+5:0]     phase;
    logic [FRACTION+5:0]     phase_next;
    logic                    update;

    assign update = enable && valid && !load;
    assign scaled = WIDTH'(votes) <<< FRACTION;
    assign proportional = scaled >>> proportional_shift;

    always_comb begin
        integral_next = integral + (scaled >>> integral_shift);
        if (integral_next > ONE_CODE)
            integral_next = ONE_CODE;
        else if (integral_next < -ONE_CODE)
            integral_next = -ONE_CODE;

        step = proportional + integral_next;
        if (step > ONE_CODE)
            step = ONE_CODE;
        else if (step < -ONE_CODE)
            step = -ONE_CODE;

        phase_next = phase + step[FRACTION+5:0];
    end

    assign code = phase[FRACTION+5:FRACTION];
    assign moving = update && (phase_next[FRACTION+5:FRACTION] != code);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            integral <= '0;
            last_bit <= 1'b0;
        end else begin
            if (valid)
                last_bit <= data[15];
            if (load) begin
                phase <= {load_code, {FRACTION{1'b0}}};
                integral <= '0;
            end else if (update) begin
                phase <= phase_next;
                integral <= integral_next;
            end
        end
    end

    // lock: four windows of balanced votes with enough transitions
    logic [7:0]         window_count;
    logic signed [13:0] window_votes;
    logic [12:0]        window_transitions;
    logic [2:0]         good_windows;
    logic signed [13:0] window_votes_next;
    logic [12:0]        window_transitions_next;
    logic               window_good;

    assign window_votes_next = window_votes + 14'(votes);
    assign window_transitions_next = window_transitions + 13'(transitions);
    assign window_good = window_votes_next <= 14'sd32 && window_votes_next >= -14'sd32
                         && window_transitions_next >= 13'd256;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
            window_votes <= '0;
            window_transitions <= '0;
            good_windows <= '0;
            locked <= 1'b0;
        end else if (lock_restart || !enable) begin
            window_count <= '0;
            window_votes <= '0;
            window_transitions <= '0;
            good_windows <= '0;
            locked <= 1'b0;
        end else if (valid) begin
            window_count <= window_count + 8'd1;
            if (window_count == 8'd255) begin
                window_votes <= '0;
                window_transitions <= '0;
                if (!window_good)
                    good_windows <= '0;
                else if (good_windows != 3'd4)
                    good_windows <= good_windows + 3'd1;
                locked <= window_good && good_windows >= 3'd3;
            end else begin
                window_votes <= window_votes_next;
                window_transitions <= window_transitions_next;
            end
        end
    end

endmodule
