// Behavioural lane for the logic bench: transmitter, CTLE eye, five slicers and deserialiser
//
// The stand-in reads the logic's codes through its analog ports (weights, signs, trims,
// threshold, CTLE bits) and gives the deserialiser words at clk250 in the word layout
// of doc/interfaces.rst. The received waveform runs linearly between bit centres with
// one post-cursor of ISI, whose weight depends on the CTLE setting. It also checks the
// rules the analog side relies on: thermometer weights, one-code steps and the roam window.

`timescale 1ps / 1ps

module lane_standin (
    output logic        clk250,
    output logic [7:0]  d,
    output logic [7:0]  e,
    output logic [3:0]  m,

    input  logic        ctle_long,
    input  logic        ctle_cal,
    input  logic [5:0]  trim_de,
    input  logic [5:0]  trim_do,
    input  logic [5:0]  trim_ee,
    input  logic [5:0]  trim_eo,
    input  logic [5:0]  trim_mon,
    input  logic [5:0]  thr,
    input  logic [15:0] wc,
    input  logic        sic,
    input  logic        sqc,
    input  logic [15:0] wm,
    input  logic        sim,
    input  logic        sqm
);

    // settings, written by the testbench
    int  mode = 0;                  // 0 waveform, 1 disagreement map
    int  prbs_order = 7;
    int  ppm = 0;
    int  tx_phase_ps = 137;
    int  dead = 0;                  // no transitions
    int  height_mv [2] = '{120, 120};
    int  isi_percent [2] = '{70, 15};   // short, long setting
    int  offset_mv [5] = '{7, -11, 15, -4, 9};
    int  ctle_offset_mv [2] = '{3, -5};
    int  noise_mv = 2;
    int  settle_ps = 0;
    int  inject = 0;                // data errors still to inject
    int  inject_spacing = 97;
    int  map_codes [33][64];        // map mode: disagreements in every 8 bits, by roam and threshold
    int  map_added [2] = '{0, 0};   // map mode: added in the short and long setting

    // checks of the codes
    int  weight_errors = 0;
    int  cdr_step_errors = 0;
    int  monitor_step_errors = 0;
    int  roam_errors = 0;
    longint cycle = 0;

    localparam real UI_PS = 500.0;
    localparam real CODE_PS = 1000.0 / 64.0;
    localparam real TRIM_MV = 1.3;
    localparam real THRESHOLD_MV = 5.2;

    // transmitter
    logic [30:0] tx_register = 31'h1;
    longint      tx_count = 0;
    logic        tx_bits [longint];

    function automatic logic tx_bit(longint index);
        logic bit_value;
        while (tx_count <= index) begin
            if (prbs_order == 31)
                bit_value = tx_register[27] ^ tx_register[30];
            else
                bit_value = tx_register[5] ^ tx_register[6];
            tx_register = {tx_register[29:0], bit_value};
            tx_bits[tx_count] = bit_value && dead == 0;
            if (tx_count >= 64)
                tx_bits.delete(tx_count - 64);
            tx_count++;
        end
        return tx_bits[index];
    endfunction

    // interpolator code from weights and signs
    function automatic int pi_code(logic [15:0] weights, logic sign_i, logic sign_q, output logic legal);
        int i_weight;
        int quadrant;
        i_weight = $countones(weights);
        legal = weights == 16'((32'd1 << i_weight) - 1);
        case ({sign_i, sign_q})
            2'b00: quadrant = 0;
            2'b10: quadrant = 1;
            2'b11: quadrant = 2;
            default: quadrant = 3;
        endcase
        if (quadrant % 2 == 0) begin
            if (i_weight == 0)
                legal = 1'b0;
            return 16 * quadrant + (16 - i_weight) % 16;
        end
        if (i_weight == 16)
            legal = 1'b0;
        return 16 * quadrant + i_weight;
    endfunction

    function automatic int signed6(logic [5:0] value);
        return value[5] ? int'(value) - 64 : int'(value);
    endfunction

    function automatic real trim_value(logic [5:0] code);
        return (code[5] ? -1.0 : 1.0) * real'(code[4:0]) * TRIM_MV;
    endfunction

    // noise, uniform sum of two
    logic [31:0] noise_state = 32'h2545F491;

    function automatic real noise();
        real sum;
        sum = 0.0;
        for (int k = 0; k < 2; k++) begin
            noise_state ^= noise_state << 13;
            noise_state ^= noise_state >> 17;
            noise_state ^= noise_state << 5;
            sum += real'(noise_state[15:0]) / 65536.0;
        end
        return (sum - 1.0) * real'(noise_mv);
    endfunction

    // received waveform at time t (ps), and its even bit
    function automatic real waveform(real t, output logic own_bit);
        real x;
        real u;
        longint j;
        real level;
        real neighbour;
        int setting;
        x = (t - real'(tx_phase_ps)) / (UI_PS * (1.0 + real'(ppm) * 1e-6));
        j = longint'($floor(x));
        u = x - real'(j) - 0.5;
        setting = ctle_long ? 1 : 0;
        own_bit = tx_bit(j);
        level = tx_bit(j) ? 1.0 : -1.0;
        if (u >= 0.0)
            neighbour = tx_bit(j + 1) ? 1.0 : -1.0;
        else
            neighbour = tx_bit(j - 1) ? 1.0 : -1.0;
        level = (1.0 - (u < 0.0 ? -u : u)) * level + (u < 0.0 ? -u : u) * neighbour;
        level += real'(isi_percent[setting]) / 100.0 * (tx_bit(j - 1) ? 1.0 : -1.0);
        return real'(height_mv[setting]) * level / (1.0 + real'(isi_percent[setting]) / 100.0);
    endfunction

    function automatic logic decide(real t, int slicer, logic [5:0] trim, logic settling);
        real v;
        logic own;
        if (settling)
            return noise_state[3];
        if (ctle_cal)
            v = real'(ctle_offset_mv[ctle_long ? 1 : 0]);
        else
            v = waveform(t, own);
        v += real'(offset_mv[slicer]) - trim_value(trim) + noise();
        if (slicer == 4)
            v -= real'(signed6(thr)) * THRESHOLD_MV;
        return v > 0.0;
    endfunction

    // decisions of the last cycles, by cycle modulo 8
    logic de [8], dodd [8], ee [8], eo [8], mon [8];
    int   last_cdr = -1;
    int   last_monitor = -1;
    int   last_roam = 0;
    longint cdr_turns = 0;
    time  last_change = 0;
    logic [5:0] last_thr = '0;
    logic [29:0] last_trims = '0;

    initial begin
        clk250 = 1'b0;
        d = '0;
        e = '0;
        m = '0;
        for (int r = 0; r < 33; r++)
            for (int k = 0; k < 64; k++)
                map_codes[r][k] = 0;
    end

    always begin
        int cdr;
        int monitor;
        int roam;
        logic legal;
        real t;
        logic own;
        int n;
        int k;
        logic settling;

        #1000;
        cycle++;
        n = int'(cycle % 8);
        if (cycle % 2 == 1)
            clk250 = !clk250;

        // codes and their rules
        cdr = pi_code(wc, sic, sqc, legal);
        if (!legal)
            weight_errors++;
        monitor = pi_code(wm, sim, sqm, legal);
        if (!legal)
            weight_errors++;
        if (last_cdr >= 0 && cdr != last_cdr && (cdr - last_cdr + 64) % 64 != 1
            && (last_cdr - cdr + 64) % 64 != 1)
            cdr_step_errors++;
        if (last_monitor >= 0 && monitor != last_monitor && (monitor - last_monitor + 64) % 64 != 1
            && (last_monitor - monitor + 64) % 64 != 1)
            monitor_step_errors++;
        roam = (monitor - cdr + 96) % 64 - 32;
        if (roam > 16 || roam < -16)
            roam_errors++;
        if (roam != last_roam || thr != last_thr
            || {trim_de, trim_do, trim_ee, trim_eo, trim_mon} != last_trims)
            last_change = $time;

        // the recovered clock turns on through the wrap of the code
        if (last_cdr - cdr > 32)
            cdr_turns++;
        else if (cdr - last_cdr > 32 && last_cdr >= 0)
            cdr_turns--;
        last_cdr = cdr;
        last_monitor = monitor;
        last_roam = roam;
        last_thr = thr;
        last_trims = {trim_de, trim_do, trim_ee, trim_eo, trim_mon};
        settling = settle_ps > 0 && $time - last_change < time'(settle_ps);

        // samples of this cycle
        t = real'(cycle) * 1000.0 + real'(cdr_turns * 64 + longint'(cdr)) * CODE_PS;
        de[n] = decide(t, 0, trim_de, 1'b0);
        dodd[n] = decide(t + 500.0, 1, trim_do, 1'b0);
        ee[n] = decide(t + 250.0, 2, trim_ee, 1'b0);
        eo[n] = decide(t + 750.0, 3, trim_eo, 1'b0);
        mon[n] = decide(t + real'(roam) * CODE_PS, 4, trim_mon, settling);

        if (mode == 1 && !ctle_cal && roam >= -16 && roam <= 16) begin
            k = map_codes[roam + 16][thr] + map_added[ctle_long ? 1 : 0];
            mon[n] = settling ? noise_state[3] : de[n] ^ (int'(cycle % 8) < k);
        end

        if (inject > 0 && !ctle_cal && cycle % longint'(inject_spacing) == 0) begin
            dodd[n] = !dodd[n];
            inject--;
        end

        // a word every four cycles
        if (cycle % 4 == 3) begin
            for (int i = 0; i < 4; i++) begin
                int c;
                c = (n - 3 + i + 8) % 8;
                d[2*i] = de[c];
                d[2*i+1] = dodd[c];
                e[2*i] = eo[(c + 7) % 8];
                e[2*i+1] = ee[c];
                m[i] = mon[(c + 7) % 8];
            end
        end
    end

endmodule
