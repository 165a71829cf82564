# rx_lane: horizontal budget from measured figures

## What failed

`eye_height_55ps_mv` held the eye across ±55 ps of each clock's mid-rail crossing. The 55 ps is the architecture's sum of CDR dither of one code, interpolator error of 15 ps, duty-cycle error of 10 ps and 2 ps rms of random jitter to 7 sigma, taken with a nominal 15.6 ps code. The grid bench measures the largest CDR step at 21.7 ps at ss, which makes the same sum ±60.6 ps there. The window was also centred on the clock edge, while the comparator decides an aperture later, and the model places its decisions at that later instant (`model-tx-phase.md`). Nothing failed yet, but the row judged a window that neither the measured figures nor the model's timing supported (review V4).

## Fix

The lane now computes the budget at its corner and holds the eye across it, never across less than ±55 ps. Each term comes from the lane's own run:

| Term | Source |
|---|---|
| CDR dither | Largest step between successive codes of clk_d and clk_db, the wrap from code 63 to 0 included, from the interpolator delays of the lane's own characterisation |
| Interpolator error | Worst distance of clk_e from clk_d and of clk_eb from clk_db from a quarter period, over every characterised code and in the lane's own clocks, plus the roam walk's pull on clk_d (`roam_clk_d_shift_ps`) |
| Duty-cycle error | Worst distance of clk_db from clk_d from half a period, over every characterised code and in the lane's own clocks |
| Random jitter | 7 times the 2 ps rms that the model assumes |

The window is centred on each decision instant, the clock edge plus the characterised aperture of the data slicer (`decision_delay_ps`). `eye_height_55ps_mv` and its even and odd parts now read this window, so the row `eye_height_at_55ps` judges it. The clock-centred ±55 ps figure is still printed as `eye_height_55ps_clock_mv`. The terms are printed as `budget_*_ps`, their sum as `budget_sum_ps` and the half width used as `eye_window_ps`. The functions are `clocks.largest_step`, `clocks.pair_error` and `lane.horizontal_budget`, with tests in `tests/test_lane_budget.py` and `tests/test_lane_analyse.py`.

## Results

From `signoff sim signoff/saascan.toml lane --corner tt -j 1` on commit e9b1c31 (long channel, CTLE extracted, the rest schematic, codes from the logic on the model). The model held CDR code 55.

| Term | tt |
|---|---|
| CDR step | 19.41 ps |
| Interpolator error, clock spacing | 6.48 ps |
| Interpolator error, monitor's pull on clk_d | 12.34 ps |
| Duty-cycle error | 1.59 ps |
| Random jitter, 7 × 2 ps | 14.00 ps |
| Sum | 53.82 ps |
| Window used | ±55.00 ps |
| Decision delay after the clock edge | 16.15 ps |
| Eye height across the window at the decision instants (even / odd) | 155.9 / **153.7 mV** |
| Eye height across ±55 ps at the clock edges (even / odd) | 156.1 / 149.0 mV |

The interpolator term is 18.8 ps against the 15 ps that the architecture gives it, because the monitor still pulls clk_d by 12.3 ps while it roams. At tt the sum stays under the 55 ps floor. At ff the same pull read 24.3 ps in the clean-clone run, so the window there would widen to an estimated ±66 ps until each interpolator has a clock buffer pair of its own. The lane was not run at ss or ff with this change.
