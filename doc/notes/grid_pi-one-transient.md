# grid_pi: one transient instead of 64 operating points

## What failed
The interpolator half of the grid bench solved a fresh operating point for every code and timed each code on the second clock period. At ss the clock path was still settling then, with `clk_d`'s period drifting 4 to 10 ps a cycle, so the steps and the 28.7 ps duty-cycle error carried start-up error. At ff one of the 64 operating points of `rx_bias` stopped on the xhigh-poly resistor's overflow ("out of range for ^") during gmin stepping, and the whole ff run of the bench failed with it.

## Fix
The bench now solves one operating point and runs one transient of about 300 ns with the clocks running. After 16 periods at code 0 it steps both interpolators one code at a time round the circle and back to code 0, as the CDR would. Each code is held 4 periods (6 at the first code of a quadrant, where a sign bit changes) and timed on its last two rising edges. A code whose last two edges differ by more than 1 ps stops the bench, and so does code 0 if it has moved by more than 1 ps between the start and the end of the sweep. The monitor then steps one code out and back on its own, and jumps 32 codes out and back.

The start has since grown to 64 periods and code 0 after the wrap is held 24 (`grid_pi-bias-settling-cold.md`).

The same transient carries the CTLE (from a line held at 40 mV differential), the monitor's comparator and threshold DAC, and the four data and edge comparators as clock loads. In the second half of the sweep the threshold DAC steps to +31, -32 and 0, and the CTLE changes `long` and `cal`. The bench prints from it:

| Figure | Meaning |
|---|---|
| `pi_settle_ns` | From a one-code step of either interpolator to the first clock edge after which every edge stays within 1 ps |
| `pi_roam_settle_ns` | The same for the monitor's 32-code roam jump |
| `roam_step_cdr_shift_ps`, `roam_jump_cdr_shift_ps` | Largest move of a `clk_d` or `clk_e` edge while the monitor alone steps one code or 32 codes |
| `thr_settle_ns` | From a threshold code step to the first sample before a `clk_m` edge after which the DAC output stays within 0.1 of its own step |
| `ctle_settle_ns` | From a `long` or `cal` change to the first sample before a `clk_d` edge after which the output stays within 1 mV (differential) and 10 mV (common mode) |
| `half_period_error_ps` | `clk_db` rise after `clk_d` rise, against half a period |

The step size of ngspice is held to 10 ps because the comparators decide in this transient, and `.options klu` gave the same clock edges as the default solver on a 20 ns check at tt (to 0.01 ps) in 20 % less time.

## What the first sweeps showed
Hand runs of this transient at ss (schematic) showed that a one-code step moves the first clock edge after it only partly, because an edge in flight through the 1 ns path from the bench pin has already passed the mixer. The second edge can overshoot by about 2 ps, and the third is within 0.3 ps. At the first code of each quadrant the sign bit and the last unit of the old pair switch together, and the clock took about 4 ns to settle. A 32-code roam jump of the monitor moved `clk_e` by about 30 ps for one period, and a one-code step of the monitor alone moved `clk_d` or `clk_e` by up to 2.5 ps at ss. The two interpolators share `clk_inbuf` and `vbnc`, and we have not separated the two paths. The eye scan must therefore move the roam one code per update as planned.

## Results
From `signoff sim signoff/saascan.toml grid --corner X` (schematic). The first ff run stopped on a singular-matrix warning that ngspice printed while source stepping found the operating point, although the stepping completed. Such a warning now passes only when the stepping completes, and the second ff run gave the figures below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Monitor interpolator steps | 11.06 to 17.90 ps | 11.78 to 21.67 ps | 9.59 to 19.37 ps |
| CDR interpolator steps | 11.09 to 17.90 ps | 11.72 to 21.62 ps | 9.56 to 19.42 ps |
| `clk_e` after `clk_d` | 249.2 to 253.9 ps | 250.5 to 254.0 ps | 247.0 to 254.0 ps |
| Duty-cycle error of `clk_d` | 0.94 ps | 3.49 ps | 2.58 ps |
| `clk_db` after `clk_d`, against 500 ps | 0.07 ps | 0.29 ps | 0.06 ps |
| `pi_settle_ns` | 2.85 ns | 3.57 ns | 2.43 ns |
| `pi_roam_settle_ns` | 2.10 ns | 3.32 ns | 2.43 ns |
| `roam_step_cdr_shift_ps` | 0.93 ps | 2.50 ps | 0.90 ps |
| `roam_jump_cdr_shift_ps` | 27.4 ps | 34.8 ps | 26.0 ps |
| `thr_settle_ns` | 15.3 ns | 19.5 ns | 12.1 ns |
| `ctle_settle_ns` | 1.31 ns | 1.52 ns | 1.20 ns |
| CPU time of the whole grid bench | 1420 s | 1336 s | 1503 s |
