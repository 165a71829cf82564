// Deserialiser: decisions of each clk_d cycle into the clk250 word

class Deserialiser;
  localparam int DE = 0, DO = 1, EE = 2, EO = 3, MON = 4;
  localparam int DEPTH = 16;

  bit history[5][DEPTH];
  int lag;

  function new(int monitor_lag_cycles);
    lag = monitor_lag_cycles;
    if (lag < 0 || lag > 4) $fatal(1, "model: monitor_lag_cycles %0d out of 0..4", lag);
  endfunction

  function void store(longint cycle, int stream, bit value);
    history[stream][cycle & (DEPTH - 1)] = value;
  endfunction

  function bit taken(longint cycle, int stream);
    return history[stream][cycle & (DEPTH - 1)];
  endfunction

  // Word whose d[0] is the even bit of cycle n0 (doc/interfaces.rst, word layout)
  function void word(longint n0, output logic [7:0] d, output logic [7:0] e, output logic [3:0] m);
    for (int i = 0; i < 4; i++) begin
      d[2 * i] = taken(n0 + i, DE);
      d[2 * i + 1] = taken(n0 + i, DO);
      e[2 * i] = taken(n0 + i - 1, EO);
      e[2 * i + 1] = taken(n0 + i, EE);
      m[i] = taken(n0 + i - lag, MON);
    end
  endfunction
endclass
