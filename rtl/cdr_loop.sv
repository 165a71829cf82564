// Second-order bang-bang CDR: Alexander votes to a 6-bit interpolator code
//
// Each word gives up to 16 votes, +1 where the edge sample equals the bit before it
// (the clock is early, so the code rises) and -1 where it equals the bit after it.
// The vote sum, scaled by the proportional shift, and an integral of it, scaled by
// the integral shift, move a phase of 6 code bits and 12 fraction bits. The step is
// clamped to one code, so the code moves at most one code per cycle.
//
// The loop runs in six stages so that no cycle holds more than one adder and its
// clamp: the vote sum in two halves, the scaled terms, the step and the integral, the
// fraction of the phase, then the code. A word's votes reach the code at the sixth
// clock edge after the word arrives, five edges later than a loop in one stage would.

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

    // Each bit's vote enters as two signed bits, +1 early, -1 late, so the tree gives
    // the vote sum with no subtraction behind it. Quarters of the word are summed in
    // the first cycle and the word in the second.
    function automatic logic signed [3:0] quarter_votes(input logic [3:0] moved, input logic [3:0] behind);
        logic [1:0][2:0] pairs;
        for (int i = 0; i < 2; i++)
            pairs[i] = 3'($signed({behind[2*i], moved[2*i]})) + 3'($signed({behind[2*i+1], moved[2*i+1]}));
        return 4'($signed(pairs[0])) + 4'($signed(pairs[1]));
    endfunction

    function automatic logic [2:0] quarter_ones(input logic [3:0] bits);
        return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    endfunction

    logic [3:0][3:0] quarters;
    logic [3:0][2:0] quarter_transitions;
    logic            quartered;

    assign earlier = {data[14:0], last_bit};
    assign changed = earlier ^ data;
    assign late = changed & ~(edges ^ data);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_bit <= 1'b0;
            quarters <= '0;
            quarter_transitions <= '0;
            quartered <= 1'b0;
            votes <= '0;
            transitions <= '0;
            counted <= 1'b0;
        end else begin
            quartered <= valid;
            for (int i = 0; i < 4; i++) begin
                quarters[i] <= quarter_votes(changed[4*i +: 4], late[4*i +: 4]);
                quarter_transitions[i] <= quarter_ones(changed[4*i +: 4]);
            end
            if (valid)
                last_bit <= data[15];

            counted <= quartered;
            votes <= 6'($signed(quarters[0])) + 6'($signed(quarters[1]))
                     + 6'($signed(quarters[2])) + 6'($signed(quarters[3]));
            transitions <= 5'(quarter_transitions[0]) + 5'(quarter_transitions[1])
                           + 5'(quarter_transitions[2]) + 5'(quarter_transitions[3]);
        end
    end

    // step and integral
    // Both terms are scaled into registers first. The step then takes the integral as
    // it stood before its increment, so the integral path lags the proportional one by
    // a cycle.
    logic signed [FRACTION+7:0] proportional;
    logic signed [FRACTION+7:0] step_sum;
    logic signed [WIDTH-1:0] increment;
    logic signed [WIDTH-1:0] integral;
    logic signed [WIDTH-1:0] integral_sum;
    logic signed [WIDTH-1:0] step;
    logic                    scaled;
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
    assign step_sum = proportional + (FRACTION+8)'(integral);
    assign integral_sum = integral + increment;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            proportional <= '0;
            increment <= '0;
            integral <= '0;
            step <= '0;
            scaled <= 1'b0;
            stepping <= 1'b0;
        end else begin
            proportional <= scale(votes, proportional_shift);
            increment <= saturate(scale(votes, integral_shift));
            scaled <= counted && enable && !load;
            stepping <= scaled && enable && !load;
            step <= clamp_code(step_sum);
            if (load)
                integral <= '0;
            else if (scaled && enable)
                integral <= clamp_code((FRACTION+8)'(integral_sum));
        end
    end

    // phase
    // The fraction takes the step, and its carry or borrow, with any whole-code step,
    // moves the code at the next edge. `moving` is that pending move, so it is set in
    // exactly the cycle before the code changes.
    logic [FRACTION-1:0] fraction;
    logic [FRACTION:0]   fraction_sum;
    logic signed [1:0]   code_step;
    logic [5:0]          code_now;

    assign fraction_sum = {1'b0, fraction} + {1'b0, step[FRACTION-1:0]};
    assign moving = code_step != '0;
    assign code = code_now;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fraction <= '0;
            code_step <= '0;
            code_now <= '0;
        end else if (load) begin
            fraction <= '0;
            code_step <= '0;
            code_now <= load_code;
        end else begin
            code_now <= code_now + 6'(code_step);
            if (stepping && enable) begin
                fraction <= fraction_sum[FRACTION-1:0];
                code_step <= 2'(step[WIDTH-1:FRACTION]) + 2'(fraction_sum[FRACTION]);
            end else begin
                code_step <= '0;
            end
        end
    end

    // lock: four windows of balanced votes with enough transitions
    // The window sums are kept in carry-save form, one full adder a bit a cycle, and
    // resolved over the two cycles after the window closes, low half first. They are
    // judged a cycle later and the verdict counts in the cycle after that, so no cycle
    // holds more than a half-width add.
    // Balanced means within a sixteenth of the transitions: the loop's own dither
    // leaves up to about 90 votes in a window of some 2,000 transitions.
    logic [7:0]         window_count;
    logic [13:0]        votes_sum;
    logic [13:0]        votes_carry;
    logic [12:0]        transitions_sum;
    logic [12:0]        transitions_carry;
    logic [7:0]         votes_low;
    logic [6:0]         votes_sum_high;
    logic [6:0]         votes_carry_high;
    logic [7:0]         transitions_low;
    logic [5:0]         transitions_sum_high;
    logic [5:0]         transitions_carry_high;
    logic               window_halved;
    logic signed [13:0] window_votes;
    logic [12:0]        window_transitions;
    logic signed [13:0] balance;
    logic               window_closed;
    logic               window_resolved;
    logic               window_judged;
    logic               window_passed;
    logic [2:0]         good_windows;
    logic               window_good;
    logic [13:0]        votes_in;
    logic [12:0]        transitions_in;

    assign votes_in = counted ? 14'(votes) : '0;
    assign transitions_in = counted ? 13'(transitions) : '0;

    assign balance = signed'({5'b0, window_transitions[12:4]});
    assign window_good = balance - window_votes >= 0 && balance + window_votes >= 0
                         && window_transitions >= 13'd256;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
            votes_sum <= '0;
            votes_carry <= '0;
            transitions_sum <= '0;
            transitions_carry <= '0;
            votes_low <= '0;
            votes_sum_high <= '0;
            votes_carry_high <= '0;
            transitions_low <= '0;
            transitions_sum_high <= '0;
            transitions_carry_high <= '0;
            window_halved <= 1'b0;
            window_votes <= '0;
            window_transitions <= '0;
            window_closed <= 1'b0;
            window_resolved <= 1'b0;
            window_judged <= 1'b0;
            window_passed <= 1'b0;
            good_windows <= '0;
            locked <= 1'b0;
        end else if (lock_restart || !enable) begin
            window_count <= '0;
            votes_sum <= '0;
            votes_carry <= '0;
            transitions_sum <= '0;
            transitions_carry <= '0;
            window_closed <= 1'b0;
            window_halved <= 1'b0;
            window_resolved <= 1'b0;
            window_judged <= 1'b0;
            window_passed <= 1'b0;
            good_windows <= '0;
            locked <= 1'b0;
        end else begin
            window_closed <= 1'b0;
            window_halved <= window_closed;
            window_resolved <= window_halved;
            window_judged <= window_resolved;

            if (window_closed) begin
                votes_low <= {1'b0, votes_sum[6:0]} + {1'b0, votes_carry[6:0]};
                votes_sum_high <= votes_sum[13:7];
                votes_carry_high <= votes_carry[13:7];
                transitions_low <= {1'b0, transitions_sum[6:0]} + {1'b0, transitions_carry[6:0]};
                transitions_sum_high <= transitions_sum[12:7];
                transitions_carry_high <= transitions_carry[12:7];
            end

            if (window_halved) begin
                window_votes <= signed'({votes_sum_high + votes_carry_high + 7'(votes_low[7]),
                                         votes_low[6:0]});
                window_transitions <= {transitions_sum_high + transitions_carry_high
                                       + 6'(transitions_low[7]), transitions_low[6:0]};
            end

            if (window_resolved)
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
            end

            if (window_closed) begin
                votes_sum <= votes_in;
                votes_carry <= '0;
                transitions_sum <= transitions_in;
                transitions_carry <= '0;
            end else begin
                votes_sum <= votes_sum ^ votes_carry ^ votes_in;
                votes_carry <= {(votes_sum[12:0] & votes_carry[12:0])
                                | (votes_in[12:0] & (votes_sum[12:0] | votes_carry[12:0])), 1'b0};
                transitions_sum <= transitions_sum ^ transitions_carry ^ transitions_in;
                transitions_carry <= {(transitions_sum[11:0] & transitions_carry[11:0])
                                      | (transitions_in[11:0] & (transitions_sum[11:0] | transitions_carry[11:0])), 1'b0};
            end
        end
    end

endmodule
