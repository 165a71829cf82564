// pi_decode over all 64 codes, one line a code: code, weights (hex), sign_i, sign_q

module pi_table_tb;

    logic [5:0]  code;
    logic [15:0] weights;
    logic        sign_i, sign_q;

    pi_decode dut (.*);

    initial begin
        for (int c = 0; c < 64; c++) begin
            code = 6'(c);
            #1;
            $display("%0d %04h %0d %0d", c, weights, sign_i, sign_q);
        end
        $finish;
    end

endmodule
