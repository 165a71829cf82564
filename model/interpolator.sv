// Phase interpolators: code from the mixer word, delay of every code

class Interpolator;
  localparam real PERIOD_PS = 1000.0;

  // [clock]: data rise, data fall, edge rise, edge fall, monitor rise
  real delay_ps[5][64];

  function new(ModelParameters parameters);
    string names[5] = '{"pi_cdr_data_rise_ps", "pi_cdr_data_fall_ps", "pi_cdr_edge_rise_ps",
                        "pi_cdr_edge_fall_ps", "pi_mon_rise_ps"};
    real measured[];

    // A measured table may wrap at the period, so it is unwrapped once here
    foreach (names[k]) begin
      parameters.vector(names[k], measured);
      for (int c = 0; c < 64; c++) begin
        delay_ps[k][c] = measured[c];
        if (c > 0) while (delay_ps[k][c] < delay_ps[k][c - 1] - PERIOD_PS / 2.0)
          delay_ps[k][c] += PERIOD_PS;
      end
    end
  endfunction

  // Code of a mixer word, -1 when the weights are no thermometer word. A sign
  // on a pair of zero weight changes nothing, so either value is accepted there.
  static function int code(logic [15:0] weights, logic si, logic sq);
    int i_weight = $countones(weights);

    if (weights != 16'((32'd1 << i_weight) - 1)) return -1;
    if (i_weight == 16) return si ? 32 : 0;
    if (i_weight == 0) return sq ? 48 : 16;
    case ({si, sq})
      2'b00: return 16 - i_weight;
      2'b10: return 16 + i_weight;
      2'b11: return 48 - i_weight;
      default: return 48 + i_weight;
    endcase
  endfunction

  // A sign may change only while its pair carries no weight, before or after
  static function bit sign_rule(logic [15:0] w0, logic si0, logic sq0,
                                logic [15:0] w1, logic si1, logic sq1);
    bit i_empty = $countones(w0) == 0 || $countones(w1) == 0;
    bit q_empty = $countones(w0) == 16 || $countones(w1) == 16;
    return (si0 == si1 || i_empty) && (sq0 == sq1 || q_empty);
  endfunction

  // Delay of an unwrapped code: each turn of 64 codes adds one period
  function real delay(int clock, longint unwrapped);
    longint turns = (unwrapped >= 0) ? unwrapped / 64 : -((-unwrapped + 63) / 64);
    return delay_ps[clock][unwrapped - 64 * turns] + PERIOD_PS * real'(turns);
  endfunction
endclass
