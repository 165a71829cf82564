# grid_pi: one transient instead of 64 operating points

## What failed
The interpolator half of the grid bench solved a fresh operating point for every code and timed each code on the second clock period. At ss the clock path was still settling then, with `clk_d`'s period drifting 4 to 10 ps a cycle, so the steps and the 28.7 ps duty-cycle error carried start-up error. At ff one of the 64 operating points of `rx_bias` stopped on the xhigh-poly resistor's overflow ("out of range for ^") during gmin stepping, and the whole ff run of the bench failed with it.

## Fix
The bench now solves one operating point and runs one transient of about 300 ns with the clocks running. After 16 periods at code 0 it steps both interpolators one code at a time round the circle and back to code 0, as the CDR would. Each code is held 4 periods (6 at the first code of a quadrant, where a sign bit changes) and timed on its last two rising edges. A code whose last two edges differ by more than 1 ps stops the bench, and so does code 0 if it has moved by more than 1 ps between the start and the end of the sweep. The monitor then steps one code out and back on its own, and jumps 32 codes out and back.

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
Hand runs of this transient at ss (schematic) showed that a one-code step moves the first clock edge after it only partly, because an edge in flight through the 1 ns path from the bench pin has already passed the mixer. The second edge can overshoot by about 2 ps, and the third is within 0.3 ps. At the first code of each quadrant the sign bit and the last unit of the old pair switch together, and the clock took about 4 ns to settle. A 32-code roam jump of the monitor moved `clk_e` by about 30 ps for one period, because the monitor's sign gates load the shared `clk_inbuf` outputs, so the eye scan must move the roam one code per update as planned.
