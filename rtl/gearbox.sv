// Two deserialiser words to one clk_word word, monitor bits beside their own even data bits
//
// The clk250 side holds each word and, on the edge where clk_word falls, loads the
// older and newer word into a pair register, which clk_word takes at its next rising
// edge. The monitor stream lags the even data by one clk_d cycle, so monitor bit i
// of the pair belongs to the even data bit before data[2i], and we carry the newest
// even bit (d[6]) of each pair into the next one for monitor bit 0.

module gearbox (
    input  logic        clk250,
    input  logic        rst250_n,
    input  logic        phase,
    input  logic [7:0]  d,
    input  logic [7:0]  e,
    input  logic [3:0]  m,

    input  logic        clk_word,
    input  logic        rst_n,
    output logic [15:0] data,
    output logic [15:0] edges,
    output logic [7:0]  monitor,
    output logic [7:0]  paired,
    output logic        valid
);

    logic [19:0] held;
    logic [39:0] pair;
    logic        pair_loaded;

    // clk250 side; phase is high in the cycle before clk_word falls
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            held <= '0;
            pair <= '0;
            pair_loaded <= 1'b0;
        end else begin
            held <= {m, e, d};
            if (phase) begin
                pair <= {m, e, d, held};
                pair_loaded <= 1'b1;
            end
        end
    end

    // clk_word side
    logic [15:0] data_now;
    logic [15:0] edges_now;
    logic [7:0]  monitor_now;
    logic        carried;
    logic [1:0]  fill;

    assign data_now = {pair[27:20], pair[7:0]};
    assign edges_now = {pair[35:28], pair[15:8]};
    assign monitor_now = {pair[39:36], pair[19:16]};

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            data <= '0;
            edges <= '0;
            monitor <= '0;
            paired <= '0;
            carried <= 1'b0;
            fill <= '0;
            valid <= 1'b0;
        end else begin
            data <= data_now;
            edges <= edges_now;
            monitor <= monitor_now;
            paired <= {data_now[12], data_now[10], data_now[8], data_now[6],
                       data_now[4], data_now[2], data_now[0], carried};
            carried <= data_now[14];
            if (pair_loaded && fill != 2'd2)
                fill <= fill + 2'd1;
            valid <= pair_loaded && fill == 2'd2;
        end
    end

endmodule
