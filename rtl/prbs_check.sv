// Self-synchronising PRBS7 and PRBS31 checker with 32-bit bit and error counters
//
// Out of sync the reference register is loaded from the received bits, and a run of
// 64 bits that obey the polynomial (from a non-zero register) brings it into sync.
// In sync the register runs free, so each received error counts exactly once, and a
// word with eight or more errors drops the checker back to the search. Each word is
// registered on entry and its 16 bits are checked side by side in the next cycle, and
// the counters take the result over the four cycles after that.

module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data,
    input  logic        valid,
    input  logic        prbs31,
    input  logic        clear,
    output logic        sync,
    output logic [31:0] bit_count,
    output logic [31:0] error_count
);

    logic [15:0] word;
    logic        word_valid;
    logic        order31;
    logic        mode;
    logic [30:0] reference;
    logic [30:0] reference_next;
    logic [15:0] predicted;
    logic [15:0] predicted_next;
    logic [15:0] searched;
    logic        zero;
    logic [15:0] wrong;
    logic [4:0]  errors;
    logic        clean;
    logic [1:0]  clean_words;
    logic        heavy;
    logic        counted;
    logic [3:0][2:0] fours;
    logic [3:0][2:0] fours_late;
    logic [4:0]  clear_late;
    logic [4:0]  counted_errors;
    logic [1:0]  counted_late;
    logic [5:0]  errors_low;
    logic [5:0]  errors_low_late;
    logic        errors_carry;
    logic [12:0] errors_mid;
    logic        errors_carry_mid;
    logic [11:0] words_low;
    logic        words_carry;

    // b[n] = b[n-6] ^ b[n-7] or b[n-28] ^ b[n-31]; reference[0] is the newest bit.
    // A stream vector holds bit n of the word at [31 + n] and the reference in
    // time order below it.

    // The word is taken into a register first, because the gearbox's word
    // reaches most of the logic and arrives late behind its buffers.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word <= '0;
            word_valid <= 1'b0;
            order31 <= 1'b0;
        end else begin
            word <= data;
            word_valid <= valid;
            order31 <= prbs31;
        end
    end

    // search, each bit against the received bits its polynomial names
    always_comb begin
        logic [46:0] received;

        for (int j = 0; j < 31; j++)
            received[30 - j] = reference[j];
        received[46:31] = word;

        for (int n = 0; n < 16; n++)
            searched[n] = order31 ? received[3 + n] ^ received[n] : received[25 + n] ^ received[24 + n];
    end

    // A register that is not zero never steps to zero through bits that obey the
    // polynomial, so a word without errors only needs its register checked at the start.
    assign zero = order31 ? reference == '0 : reference[6:0] == '0;
    assign clean = word == searched && !zero;

    // In sync the next word is known a cycle early, so the error count starts
    // from a register instead of from the polynomial.
    always_comb begin
        logic [46:0] free;

        reference_next[30:16] = reference[14:0];
        for (int n = 0; n < 16; n++)
            reference_next[15 - n] = sync ? predicted[n] : word[n];

        for (int j = 0; j < 31; j++)
            free[30 - j] = reference_next[j];
        for (int n = 0; n < 16; n++)
            free[31 + n] = order31 ? free[3 + n] ^ free[n] : free[25 + n] ^ free[24 + n];
        predicted_next = free[46:31];
    end

    assign wrong = word ^ predicted;

    // Eight or more errors, counted in thermometer code (bit m set for m or
    // more), which is shallower than a binary count
    function automatic logic [16:0] merged(logic [16:0] low, logic [16:0] high);
        merged = '0;
        for (int i = 0; i < 9; i++)
            for (int j = 0; j < 9; j++)
                merged[i + j] = merged[i + j] | (low[i] & high[j]);
    endfunction

    always_comb begin
        logic [7:0][16:0] pairs;
        logic [3:0][16:0] quads;
        logic [1:0][16:0] halves;

        for (int k = 0; k < 8; k++)
            pairs[k] = {14'd0, wrong[2 * k] & wrong[2 * k + 1], wrong[2 * k] | wrong[2 * k + 1], 1'b1};
        for (int k = 0; k < 4; k++)
            quads[k] = merged(pairs[2 * k], pairs[2 * k + 1]);
        halves[0] = merged(quads[0], quads[1]);
        halves[1] = merged(quads[2], quads[3]);
        heavy = 1'b0;
        for (int i = 0; i < 9; i++)
            heavy |= halves[0][i] & halves[1][8 - i];
    end

    // A run broken inside a word leaves fewer than 16 bits, so the run first
    // reaches 64 bits at the end of the fourth clean word after it, and the
    // search counts clean words instead of bits.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference <= '0;
            predicted <= '0;
            clean_words <= '0;
            sync <= 1'b0;
            mode <= 1'b0;
            counted <= 1'b0;
            fours_late <= '0;
        end else begin
            mode <= order31;
            counted <= 1'b0;
            fours_late <= fours;

            if (mode != order31) begin
                sync <= 1'b0;
                clean_words <= '0;
            end else if (word_valid) begin
                reference <= reference_next;
                predicted <= predicted_next;
                if (!sync) begin
                    clean_words <= clean ? clean_words + 2'd1 : 2'd0;
                    sync <= clean && clean_words == 2'd3;
                end else begin
                    if (heavy)
                        sync <= 1'b0;
                    clean_words <= '0;
                    counted <= 1'b1;
                end
            end
        end
    end

    // error count of the word, summed in fours here and in full a cycle later
    always_comb begin
        logic [7:0][1:0] pairs;

        for (int k = 0; k < 8; k++)
            pairs[k] = {1'b0, wrong[2 * k]} + {1'b0, wrong[2 * k + 1]};
        for (int k = 0; k < 4; k++)
            fours[k] = {1'b0, pairs[2 * k]} + {1'b0, pairs[2 * k + 1]};
    end

    assign errors = (5'(fours_late[0]) + 5'(fours_late[1])) + (5'(fours_late[2]) + 5'(fours_late[3]));

    // Each counter is cut into segments that take the carry of the one below a
    // cycle later, with the lower segments delayed to match, because a 32-bit
    // carry after the error count does not fit one cycle at the slow corner.
    // The clear is delayed with the counts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clear_late <= '0;
            counted_errors <= '0;
            counted_late <= '0;
            {errors_carry, errors_low} <= '0;
            {errors_carry_mid, errors_mid} <= '0;
            errors_low_late <= '0;
            {words_carry, words_low} <= '0;
            bit_count <= '0;
            error_count <= '0;
        end else begin
            clear_late <= {clear_late[3:0], clear};
            counted_errors <= counted ? errors : 5'd0;
            counted_late <= {counted_late[0], counted};

            // bits 5:0 of the error count
            if (clear_late[2])
                {errors_carry, errors_low} <= '0;
            else
                {errors_carry, errors_low} <= {1'b0, errors_low} + 7'(counted_errors);

            // bits 18:6 of the error count, bits 15:4 of the bit count
            errors_low_late <= errors_low;
            if (clear_late[3]) begin
                {errors_carry_mid, errors_mid} <= '0;
                {words_carry, words_low} <= '0;
            end else begin
                {errors_carry_mid, errors_mid} <= {1'b0, errors_mid} + 14'(errors_carry);
                {words_carry, words_low} <= {1'b0, words_low} + 13'(counted_late[1]);
            end

            // the rest
            error_count[18:0] <= {errors_mid, errors_low_late};
            bit_count[15:0] <= {words_low, 4'd0};
            if (clear_late[4]) begin
                error_count[31:19] <= '0;
                bit_count[31:16] <= '0;
            end else begin
                error_count[31:19] <= error_count[31:19] + 13'(errors_carry_mid);
                bit_count[31:16] <= bit_count[31:16] + 16'(words_carry);
            end
        end
    end

endmodule
