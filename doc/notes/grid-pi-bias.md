# grid: clock path biased by rx_bias

The interpolator half of the `grid` bench used to bias the clock path with an ideal 50 uA source into a diode on `vbn`. It now uses the `rx_bias` cell with `pd` tied low, powered from the bench's load supply, so no ideal source feeds a block. The rest of the method is unchanged (see `grid_pi-startup-settling.md`).

The figures hardly move. Hand runs of the interpolator half with the same cells, and the `grid` sign-off run for ss with `rx_bias`:

| Figure | tt, ideal source | tt, rx_bias | ss, ideal source | ss, rx_bias |
|---|---|---|---|---|
| Monitor interpolator steps | 10.91 to 18.28 ps | 10.97 to 18.22 ps | 10.38 to 23.67 ps | 10.42 to 23.65 ps |
| CDR interpolator steps | 10.89 to 18.25 ps | 10.95 to 18.19 ps | 10.42 to 23.63 ps | 10.46 to 23.61 ps |
| clk_inbuf rise at the summing node | 303.6 ps | 303.4 ps | 297.9 ps | 297.8 ps |
| Third harmonic | 32.2 dB | 32.2 dB | 30.2 dB | 30.2 dB |
| Duty-cycle error | 1.3 ps | 1.5 ps | 28.5 ps | 28.7 ps |
| pi_cdr current | 3.47 mA | 3.49 mA | 3.24 mA | 3.24 mA |

`rx_bias` gives about 1 % more tail current than the ideal source at tt. Note that the duty-cycle error at ss is over its 10 ps row with either bias, so it does not come from this change.

At ff the bandgap's operating point needs `.nodeset` guesses for its bias nodes (see `grid-threshold-speed.md`).
