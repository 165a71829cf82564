// Interpolator code to thermometer weights and sign bits

module pi_decode (
    input  logic [5:0]  code,
    output logic [15:0] weights,
    output logic        sign_i,
    output logic        sign_q
);

    logic [1:0] quadrant;
    logic [3:0] k;
    logic [4:0] i_weight;

    assign quadrant = code[5:4];
    assign k = code[3:0];

    // leading pair I in quadrants 0 and 2, Q in 1 and 3
    always_comb begin
        if (quadrant[0])
            i_weight = {1'b0, k};
        else
            i_weight = 5'd16 - {1'b0, k};

        for (int j = 0; j < 16; j++)
            weights[j] = (5'(j) < i_weight);
    end

    assign sign_i = quadrant[0] ^ quadrant[1];
    assign sign_q = quadrant[1];

endmodule
