// Bench transmitter: PRBS bits and their launch times

class Transmitter;
  localparam real UI_PS = 500.0;

  int order, tap;
  int unsigned state;
  real ui_ps;
  real start_ps;
  real sj_peak_ps;
  real sj_radians_per_ps;
  longint sj_start;
  longint next;

  // taps as scripts/prbs.py: b[n] = b[n - tap] ^ b[n - order], seed bit 0 oldest
  function new(int order, int unsigned seed, real ppm, real start_ps = 0.0);
    this.order = order;
    this.start_ps = start_ps;
    case (order)
      7: tap = 6;
      9: tap = 5;
      11: tap = 9;
      31: tap = 28;
      default: $fatal(1, "model: no PRBS%0d", order);
    endcase
    state = seed;
    ui_ps = UI_PS / (1.0 + ppm * 1e-6);
    sj_peak_ps = 0.0;
    sj_radians_per_ps = 0.0;
    sj_start = 0;
    next = 0;
  endfunction

  // Sinusoidal jitter from bit `start_bit` on, starting at zero phase
  function void set_jitter(real uipp, real mhz, longint start_bit);
    sj_peak_ps = uipp / 2.0 * UI_PS;
    sj_radians_per_ps = 6.283185307179586 * mhz * 1e-6;
    sj_start = start_bit;
  endfunction

  // Next bit and its launch time
  function void next_bit(output bit value, output real launch_ps);
    bit fresh = state[order - tap] ^ state[0];
    real shift = 0.0;

    state = (state >> 1) | (32'(fresh) << (order - 1));
    if (sj_peak_ps != 0.0 && next >= sj_start)
      shift = sj_peak_ps * $sin(sj_radians_per_ps * real'(next - sj_start) * ui_ps);
    value = fresh;
    launch_ps = start_ps + real'(next) * ui_ps + shift;
    next++;
  endfunction
endclass
