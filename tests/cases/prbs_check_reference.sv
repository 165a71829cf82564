// Earlier prbs_check, kept unchanged as the reference for tests/test_prbs_check_rtl.py
// (the 16 bits of a word run one after another through the register and counters)

module prbs_check_reference (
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

    logic [30:0] reference;
    logic [30:0] reference_next;
    logic [4:0]  errors;
    logic [6:0]  run;
    logic [6:0]  run_next;
    logic        mode;

    // b[n] = b[n-6] ^ b[n-7] or b[n-28] ^ b[n-31]; reference[0] is the newest bit
    always_comb begin
        logic expected;
        logic zero;
        reference_next = reference;
        errors = '0;
        run_next = run;
        for (int k = 0; k < 16; k++) begin
            if (prbs31)
                expected = reference_next[27] ^ reference_next[30];
            else
                expected = reference_next[5] ^ reference_next[6];
            zero = prbs31 ? (reference_next == '0) : (reference_next[6:0] == '0);

            if (data[k] != expected) begin
                errors = errors + 5'd1;
                run_next = '0;
            end else if (zero) begin
                run_next = '0;
            end else if (run_next != 7'd127) begin
                run_next = run_next + 7'd1;
            end

            reference_next = {reference_next[29:0], sync ? expected : data[k]};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference <= '0;
            run <= '0;
            sync <= 1'b0;
            mode <= 1'b0;
            bit_count <= '0;
            error_count <= '0;
        end else begin
            mode <= prbs31;
            if (clear) begin
                bit_count <= '0;
                error_count <= '0;
            end

            if (mode != prbs31) begin
                sync <= 1'b0;
                run <= '0;
            end else if (valid) begin
                reference <= reference_next;
                if (!sync) begin
                    run <= run_next;
                    sync <= run_next >= 7'd64;
                end else begin
                    if (errors >= 5'd8)
                        sync <= 1'b0;
                    run <= '0;
                    if (!clear) begin
                        bit_count <= bit_count + 32'd16;
                        error_count <= error_count + 32'(errors);
                    end
                end
            end
        end
    end

endmodule
