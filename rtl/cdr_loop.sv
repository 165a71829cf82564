// Second-order bang-bang CDR: Alexander votes to a 6-bit interpolator code
//
// Each word gives up to 16 votes, +1 where the edge sample equals the bit before it
// (the clock is early, so the code rises) and -1 where it equals the bit after it.
// The vote sum, scaled by the proportional shift, and an integral of it, scaled by
// the integral shift, move a phase of 6 code bits and 12 fraction bits. The step is
// clamped to one code, so the code moves at most one code per cycle.
//
// The loop runs in three stages so that no cycle holds more than one adder and its
// clamp: the vote sum, then the step and the integral, then the phase. A word's votes
// reach the code at the third clock edge after the word arrives, two edges later than
// a loop in one stage would.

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

    // The integral stays within one code and the step is clamped to one code, so an
    // increment beyond two codes saturates either sum exactly as its full value would.
    localparam int WIDTH = FRACTION + 3;
    localparam logic signed [WIDTH-1:0] ONE_CODE = WIDTH'(1) <<< FRACTION;
    localparam logic signed [WIDTH-1:0] TWO_CODES = WIDTH'(2) <<< FRACTION;

    // votes, summed as a tree: a sum run bit by bit is a 16-adder chain
    // Each bit's vote enters as two signed bits, +1 early, -1 late, so the tree gives
    // the vote sum with no subtraction behind it.
    logic              last_bit;
    logic [15:0]       earlier;
    logic [15:0]       changed;
    logic [15:0]       late;
    logic signed [5:0] votes;
    logic [4:0]        transitions;
    logic              counted;

    function automatic logic signed [5:0] sum_votes(input logic [15:0] moved, input logic [15:0] behind);
        logic [7:0][2:0] pairs;
        logic [3:0][3:0] quads;
        logic [1:0][4:0] halves;
        for (int i = 0; i < 8; i++)
            pairs[i] = 3'($signed({behind[2*i], moved[2*i]})) + 3'($signed({behind[2*i+1], moved[2*i+1]}));
        for (int i = 0; i < 4; i++)
            quads[i] = 4'($signed(pairs[2*i])) + 4'($signed(pairs[2*i+1]));
        for (int i = 0; i < 2; i++)
            halves[i] = 5'($signed(quads[2*i])) + 5'($signed(quads[2*i+1]));
        return 6'($signed(halves[0])) + 6'($signed(halves[1]));
    endfunction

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
    assign late = changed & ~(edges ^ data);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_bit <= 1'b0;
            votes <= '0;
            transitions <= '0;
            counted <= 1'b0;
        end else begin
            counted <= valid;
            votes <= sum_votes(changed, late);
            transitions <= count_ones(changed);
            if (valid)
                last_bit <= data[15];
        end
    end

    // step and integral
    // The integral's increment is registered first, and the step takes the integral as
    // it stood before, so the integral path lags the proportional one by two cycles.
    logic signed [FRACTION+7:0] proportional;
    logic signed [FRACTION+7:0] step_sum;
    logic signed [WIDTH-1:0] increment;
    logic                    increasing;
    logic signed [WIDTH-1:0] integral;
    logic signed [WIDTH-1:0] integral_sum;
    logic signed [WIDTH-1:0] step;
    logic                    stepping;

    function automatic logic signed [FRACTION+7:0] scale(input logic signed [5:0] value,
                                                         input logic [3:0] shift);
        return ((FRACTION+8)'(value) <<< FRACTION) >>> shift;
    endfunction

    // saturation by the top bits, not by compares, so it adds two gates to a path
    function automatic logic signed [WIDTH-1:0] saturate(input logic signed [FRACTION+7:0] value);
        if (value[FRACTION+7:FRACTION+1] != {7{value[FRACTION+7]}})
            return value[FRACTION+7] ? -TWO_CODES : TWO_CODES;
        return WIDTH'(value);
    endfunction

    function automatic logic signed [WIDTH-1:0] clamp_code(input logic signed [FRACTION+7:0] sum);
        if (!sum[FRACTION+7] && (sum[FRACTION+6:FRACTION+1] != '0
                                 || (sum[FRACTION] && sum[FRACTION-1:0] != '0)))
            return ONE_CODE;
        if (sum[FRACTION+7] && sum[FRACTION+6:FRACTION] != '1)
            return -ONE_CODE;
        return WIDTH'(sum);
    endfunction

    // The proportional term is not saturated: the wider sum costs less than a
    // saturation in front of it.
    assign proportional = scale(votes, proportional_shift);
    assign step_sum = proportional + (FRACTION+8)'(integral);
    assign integral_sum = integral + increment;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            increment <= '0;
            increasing <= 1'b0;
            integral <= '0;
            step <= '0;
            stepping <= 1'b0;
        end else begin
            increment <= saturate(scale(votes, integral_shift));
            increasing <= counted && enable && !load;
            stepping <= counted && enable && !load;
            step <= clamp_code(step_sum);
            if (load)
                integral <= '0;
            else if (increasing && enable)
                integral <= clamp_code((FRACTION+8)'(integral_sum));
        end
    end

    // phase
    // The code moves when the fraction carries or borrows, or on a whole-code step, so
    // `moving` needs only the fraction's carry, not the sum.
    logic [FRACTION+5:0] phase;
    logic [FRACTION:0]   fraction_sum;
    logic                whole_code;

    assign fraction_sum = {1'b0, phase[FRACTION-1:0]} + {1'b0, step[FRACTION-1:0]};
    assign whole_code = step == ONE_CODE || step == -ONE_CODE;
    assign moving = stepping && enable
                    && (whole_code || (step[WIDTH-1] ? !fraction_sum[FRACTION] : fraction_sum[FRACTION]));
    assign code = phase[FRACTION+5:FRACTION];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= '0;
        else if (load)
            phase <= {load_code, {FRACTION{1'b0}}};
        else if (stepping && enable)
            phase <= phase + (FRACTION+6)'(step);
    end

    // lock: four windows of balanced votes with enough transitions
    // A window's sums are judged in the cycle after its last word, while the next
    // window starts from that cycle's votes, and the verdict counts a cycle later, so
    // no cycle holds more than one add.
    // Balanced means within a sixteenth of the transitions: the loop's own dither
    // leaves up to about 90 votes in a window of some 2,000 transitions.
    logic [7:0]         window_count;
    logic signed [13:0] window_votes;
    logic [12:0]        window_transitions;
    logic signed [13:0] balance;
    logic               window_closed;
    logic               window_judged;
    logic               window_passed;
    logic [2:0]         good_windows;
    logic               window_good;

    assign balance = signed'({5'b0, window_transitions[12:4]});
    assign window_good = balance - window_votes >= 0 && balance + window_votes >= 0
                         && window_transitions >= 13'd256;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
            window_votes <= '0;
            window_transitions <= '0;
            window_closed <= 1'b0;
            window_judged <= 1'b0;
            window_passed <= 1'b0;
            good_windows <= '0;
            locked <= 1'b0;
        end else if (lock_restart || !enable) begin
            window_count <= '0;
            window_votes <= '0;
            window_transitions <= '0;
            window_closed <= 1'b0;
            window_judged <= 1'b0;
            window_passed <= 1'b0;
            good_windows <= '0;
            locked <= 1'b0;
        end else begin
            window_closed <= 1'b0;
            window_judged <= window_closed;
            if (window_closed)
                window_passed <= window_good;

            if (window_judged) begin
                if (!window_passed)
                    good_windows <= '0;
                else if (good_windows != 3'd4)
                    good_windows <= good_windows + 3'd1;
                locked <= window_passed && good_windows >= 3'd3;
            end

            if (counted) begin
                window_count <= window_count + 8'd1;
                window_closed <= window_count == 8'd255;
                if (window_closed) begin
                    window_votes <= 14'(votes);
                    window_transitions <= 13'(transitions);
                end else begin
                    window_votes <= window_votes + 14'(votes);
                    window_transitions <= window_transitions + 13'(transitions);
                end
            end else if (window_closed) begin
                window_votes <= '0;
                window_transitions <= '0;
            end
        end
    end

endmodule
