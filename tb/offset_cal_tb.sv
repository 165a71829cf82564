// offset_cal alone, fed recorded decisions for each trial code, printing every trial
//
// +decisions=FILE holds one bit a line, slicer-major, then code -31..+31, then
// MAXIMUM decisions. While the search counts, each slicer gets the next decisions
// recorded for its current code. Outside the count it gets ones, which a count that
// leaked into the discard window would pick up.

`timescale 1ps / 1ps

module offset_cal_tb;

    localparam int MAXIMUM = 64;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] cal_count;
    logic [15:0] discard = 16'd3;
    logic [15:0] data = '1, edges = '1;
    logic [7:0]  monitor = '1;
    logic        valid = 1'b1;
    logic [4:0][5:0] codes;
    logic [4:0]  failed;
    logic        busy, done;

    offset_cal dut (.*);

    always #4000 clk = !clk;

    logic recorded [5 * 63 * MAXIMUM];
    int   position;

    function automatic int signed_code(logic [5:0] code);
        return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    endfunction

    function automatic logic decision(int slicer, int index);
        return recorded[(slicer * 63 + signed_code(codes[slicer]) + 31) * MAXIMUM + index];
    endfunction

    // cycles from a code change to the first counted decisions
    logic [4:0][5:0] last_codes;
    int              since_change = 0;

    // decisions of the count, in the slicers' bit order
    always @(negedge clk) begin
        since_change = codes != last_codes ? 0 : since_change + 1;
        last_codes = codes;
        if (dut.state == 3'd2 && position == 0)
            $display("discarded %0d", since_change);

        if (dut.state == 3'd2) begin
            for (int i = 0; i < 8; i++) begin
                data[2*i] = decision(0, position + i);
                data[2*i+1] = decision(1, position + i);
                edges[2*i+1] = decision(2, position + i);
                edges[2*i] = decision(3, position + i);
                monitor[i] = decision(4, position + i);
            end
            position += 8;
        end else begin
            data = '1;
            edges = '1;
            monitor = '1;
            position = 0;
        end
    end

    // ones counted, from the balance of 2 * ones - count - 1
    function automatic int ones(int slicer);
        return (int'($signed(dut.balance[slicer])) + int'(cal_count) + 1) / 2;
    endfunction

    // every step of every slicer still searching
    always @(posedge clk) begin
        if (dut.state == 3'd3)
            for (int s = 0; s < 5; s++)
                if (!dut.finished[s])
                    $display("trial %0d %0d %0d", s, signed_code(codes[s]), ones(s));
    end

    initial begin
        string file;
        int    count;
        if (!$value$plusargs("decisions=%s", file) || !$value$plusargs("count=%d", count))
            $fatal(1, "offset_cal_tb: +decisions=FILE and +count=N are required");
        if (count < 1 || count > MAXIMUM)
            $fatal(1, "offset_cal_tb: count %0d outside 1..%0d", count, MAXIMUM);
        cal_count = 16'(count);
        for (int k = 0; k < 5 * 63 * MAXIMUM; k++)
            recorded[k] = 1'bx;
        $readmemb(file, recorded);
        for (int k = 0; k < 5 * 63 * MAXIMUM; k++)
            if (recorded[k] !== 1'b0 && recorded[k] !== 1'b1)
                $fatal(1, "offset_cal_tb: %s holds no decision %0d", file, k);

        #10000 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done);
        @(negedge clk);
        for (int s = 0; s < 5; s++)
            $display("final %0d %0d %0d", s, signed_code(codes[s]), failed[s]);
        $finish;
    end

endmodule
