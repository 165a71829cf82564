// CTLE: pole-zero fit, pure delay and output compression

class Ctle;
  real dc_gain;
  real zeros_hz[];
  real poles_hz[];
  real delay_ps;
  real vsat;

  function new(ModelParameters parameters, string setting);
    dc_gain = parameters.scalar({"ctle_", setting, "_dc_gain"});
    parameters.vector({"ctle_", setting, "_zeros_hz"}, zeros_hz);
    parameters.vector({"ctle_", setting, "_poles_hz"}, poles_hz);
    delay_ps = parameters.scalar({"ctle_", setting, "_delay_ps"});
    vsat = parameters.scalar("ctle_vsat_mv") * 1e-3;

    if (zeros_hz.size() > poles_hz.size())
      $fatal(1, "model: ctle_%s has more zeros than poles", setting);
    foreach (zeros_hz[i]) if (zeros_hz[i] <= 0.0) $fatal(1, "model: ctle_%s zero %0d not positive", setting, i);
    foreach (poles_hz[i]) if (poles_hz[i] <= 0.0) $fatal(1, "model: ctle_%s pole %0d not positive", setting, i);
    if (vsat <= 0.0) $fatal(1, "model: ctle_vsat_mv must be positive");
  endfunction

  function real slowest_tau_ps();
    real tau = 0.0;
    foreach (poles_hz[i]) tau = (1e12 / (6.283185307179586 * poles_hz[i]) > tau)
                                ? 1e12 / (6.283185307179586 * poles_hz[i]) : tau;
    return tau;
  endfunction

  // One pole with the input linear between samples:
  // y(t + dt) = x1 - s tau + e^(-dt/tau) (y(t) - x0 + s tau), s = (x1 - x0) / dt
  static function void low_pass(ref real signal[], real dt_ps, real pole_hz);
    real tau = 1e12 / (6.283185307179586 * pole_hz);
    real alpha = $exp(-dt_ps / tau);
    real previous_in = 0.0;
    real out = 0.0;

    foreach (signal[n]) begin
      real slope = (signal[n] - previous_in) / dt_ps;
      real next_out = signal[n] - slope * tau + alpha * (out - previous_in + slope * tau);
      previous_in = signal[n];
      out = next_out;
      signal[n] = out;
    end
  endfunction

  // Each zero is paired with a pole: (1 + s/wz) / (1 + s/wp) = r + (1 - r) / (1 + s/wp), r = wp/wz
  function void filter(ref real pulse[], real dt_ps, ref real response[]);
    int extra = $rtoi($ceil(10.0 * slowest_tau_ps() / dt_ps));
    real lowpassed[];

    response = new[pulse.size() + extra];
    foreach (response[n]) response[n] = (n < pulse.size()) ? pulse[n] : 0.0;

    foreach (poles_hz[k]) begin
      if (k < zeros_hz.size()) begin
        real ratio = poles_hz[k] / zeros_hz[k];
        lowpassed = response;
        low_pass(lowpassed, dt_ps, poles_hz[k]);
        foreach (response[n]) response[n] = ratio * response[n] + (1.0 - ratio) * lowpassed[n];
      end else begin
        low_pass(response, dt_ps, poles_hz[k]);
      end
    end
    foreach (response[n]) response[n] *= dc_gain;
  endfunction

  function real compress(real linear);
    return vsat * $tanh(linear / vsat);
  endfunction

  function real compress_slope(real linear);
    real c = $cosh(linear / vsat);
    return 1.0 / (c * c);
  endfunction
endclass
