// Seeded uniform and Gaussian numbers (xorshift64*, Box-Muller)

class Random;
  longint unsigned state;
  real spare;
  bit has_spare;

  function new(longint unsigned seed);
    state = seed * 64'h9E3779B97F4A7C15 + 64'h2545F4914F6CDD1D;
    if (state == 0) state = 64'h2545F4914F6CDD1D;
    has_spare = 0;
  endfunction

  // in (0, 1), never 0
  function real uniform();
    longint unsigned word;

    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    word = state * 64'h2545F4914F6CDD1D;
    return (real'(word >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function real gaussian();
    real radius, angle;

    if (has_spare) begin
      has_spare = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare = radius * $sin(angle);
    has_spare = 1;
    return radius * $cos(angle);
  endfunction
endclass
