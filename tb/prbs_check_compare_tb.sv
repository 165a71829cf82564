// prbs_check beside its earlier implementation, on one recorded stimulus
//
// +stimulus=FILE holds one clk_word cycle a line: valid, prbs31, clear and the
// word in hex. Every cycle prints both checkers' sync and counters as they stand
// after the edge, for the test to line up.

`timescale 1ps / 1ps

module prbs_check_compare_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] data = '0;
    logic        valid = 1'b0;
    logic        prbs31 = 1'b0;
    logic        clear = 1'b0;
    logic        sync, sync_reference;
    logic [31:0] bit_count, bits_reference;
    logic [31:0] error_count, errors_reference;

    prbs_check dut (.*);

    prbs_check_reference reference (
        .clk(clk), .rst_n(rst_n), .data(data), .valid(valid), .prbs31(prbs31), .clear(clear),
        .sync(sync_reference), .bit_count(bits_reference), .error_count(errors_reference)
    );

    always #4000 clk = !clk;

    // words on a line of hex digits and spaces, or -1 for any other character
    function automatic int words_on(string text);
        int  count = 0;
        bit  inside_word = 1'b0;

        for (int k = 0; k < text.len(); k++) begin
            if (text[k] inside {[8'h30:8'h39], [8'h41:8'h46], [8'h61:8'h66]}) begin
                count += inside_word ? 0 : 1;
                inside_word = 1'b1;
            end else if (text[k] inside {8'h20, 8'h0a}) begin
                inside_word = 1'b0;
            end else begin
                return -1;
            end
        end
        return count;
    endfunction

    initial begin
        string       path;
        string       line;
        int          file;
        int          fields;
        int          cycles;
        int          valid_in, prbs31_in, clear_in;
        logic [15:0] word_in;

        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "no +stimulus=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        cycles = 0;
        while ($fgets(line, file) != 0) begin
            fields = $sscanf(line, "%d %d %d %h", valid_in, prbs31_in, clear_in, word_in);
            if (fields != 4 || words_on(line) != 4 || valid_in > 1 || prbs31_in > 1 || clear_in > 1)
                $fatal(1, "line %0d of %s is not 'valid prbs31 clear word'", cycles + 1, path);
            valid = valid_in[0];
            prbs31 = prbs31_in[0];
            clear = clear_in[0];
            data = word_in;
            @(negedge clk);
            $display("%0d %0d %h %h %h %h", sync_reference, sync, bits_reference, bit_count,
                     errors_reference, error_count);
            cycles++;
        end
        $display("cycles %0d", cycles);
        $finish;
    end

endmodule
