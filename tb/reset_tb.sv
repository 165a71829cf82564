// Reset test: every output known while reset is asserted and after its release

`timescale 1ps / 1ps

module reset_tb;

    logic        clk250 = 1'b0;
    logic        rst_n;
    logic [7:0]  d = '0, e = '0;
    logic [3:0]  m = '0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;
    logic        reg_read = 1'b0;

    logic        clk_word;
    logic [15:0] word;
    logic        word_valid;
    logic [15:0] reg_rdata;
    logic        ctle_long, ctle_cal;
    logic [5:0]  trim_de, trim_do, trim_ee, trim_eo, trim_mon, thr;
    logic [15:0] wc, wm;
    logic        sic, sqc, sim, sqm;

    saascan_logic dut (.*);

    always #2000 clk250 = !clk250;

    // deserialiser words, a known pattern off the clk250 edges
    always @(negedge clk250) begin
        d <= d + 8'd37;
        e <= e + 8'd91;
        m <= m + 4'd5;
    end

    localparam int PORTS = 18;
    logic unknown [PORTS];
    int   checks = 0;

    task automatic sample();
        logic [15:0] values [PORTS];
        values = '{16'(clk_word), word, 16'(word_valid), reg_rdata, 16'(ctle_long), 16'(ctle_cal),
                   16'(trim_de), 16'(trim_do), 16'(trim_ee), 16'(trim_eo), 16'(trim_mon), 16'(thr),
                   wc, 16'(sic), 16'(sqc), wm, 16'(sim), 16'(sqm)};
        for (int i = 0; i < PORTS; i++)
            if (^values[i] === 1'bx)
                unknown[i] = 1'b1;
        checks++;
    endtask

    // every register address in turn
    task automatic sweep();
        for (int a = 0; a < 32; a++) begin
            reg_addr = 5'(a);
            #10;
            sample();
        end
    endtask

    string names [PORTS] = '{"clk_word", "word", "word_valid", "reg_rdata", "ctle_long", "ctle_cal",
                             "trim_de", "trim_do", "trim_ee", "trim_eo", "trim_mon", "thr", "wc",
                             "sic", "sqc", "wm", "sim", "sqm"};
    int    count;

    initial begin
        for (int i = 0; i < PORTS; i++)
            unknown[i] = 1'b0;

        // asserted with no clock edge yet
        #1;
        rst_n = 1'b0;
        #10;
        sweep();
        repeat (20) @(posedge clk250);
        sweep();

        // released, idle and then running
        rst_n = 1'b1;
        repeat (200) begin
            @(negedge clk250);
            sweep();
        end
        @(negedge clk_word);
        reg_addr = 5'h00;
        reg_wdata = 16'h0001;
        reg_write = 1'b1;
        @(negedge clk_word);
        reg_write = 1'b0;
        repeat (2000) begin
            @(negedge clk250);
            sample();
        end
        sweep();

        // asserted again while running
        rst_n = 1'b0;
        #10;
        sweep();

        count = 0;
        for (int i = 0; i < PORTS; i++) begin
            if (unknown[i]) begin
                $display("unknown output %0s", names[i]);
                count++;
            end
        end
        $display("reset_checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", count);
        $finish;
    end

endmodule
