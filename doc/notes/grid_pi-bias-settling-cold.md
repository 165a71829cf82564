# grid_pi: code 0 timed before the clock path's bias settled at ss and −40 °C

## What failed
At the crossed corner ss_cold (ss, 1.71 V, −40 °C) the interpolator half of the grid bench stopped: `clk_m` at code 0 came back 1.19 ps from where it started after the 64-code sweep, against the bench's 1 ps tolerance (`signoff sim crossings/saascan_crossings.toml grid --corner ss_cold`, CTLE extracted, the rest schematic). The tolerance guards the walk itself. Code 0 is timed once at the start and once after the wrap, and the step from code 63 to code 0 uses the first of the two. At ss_cold the smallest step is only 0.6 ps above its 5 ps floor, so 1 ps is not too tight for what it protects, and it stays.

## Cause
We read the edges of that run's transient window by window. Over the 16 start periods the clocks were still creeping by 0.04 to 0.05 ps a period when code 0 was timed, and after the wrap code 0 was held 6 periods and read 2.81, 1.99, 1.48, 1.27 and 1.14 ps away from the start, still falling. Both are the same slow mode. The clock path's bias `vbnc` (a diode with a 25 x 25 um MIM capacitor and the tails' gates) averages 0.37 mV lower over the first period than after 48 periods, once the clocks run, and recovers with a time constant near 13 periods. Every sign-bit change kicks it again by 0.10 to 0.13 mV. The clock delay follows `vbnc` by about 3 ps/mV.

A hand run of the same half with 48 start periods and 12 periods at every quadrant code still gave 1.20 ps. The start had settled to 0.01 ps a period by then, but code 0 after the wrap was still falling by 0.05 ps a period after 12 periods. The wrap's kick therefore has a tail longer than the bias alone explains, and we have not found which node carries it.

## Fix
The start now lasts 64 periods and code 0 after the wrap is held 24 periods (`START_PERIODS`, `CLOSING_HOLD_PERIODS` in `scripts/grid_pi.py`). The transient grows from 300 to 366 periods.

## Results
`signoff sim crossings/saascan_crossings.toml grid --corner ss_cold` with the change (CTLE extracted, the rest schematic) completes and prints every figure. Code 0 comes back 0.86 ps (`clk_m`) and 0.88 ps (`clk_d`) from the start. The start creeps 0.002 ps a period at its end, but code 0 after the wrap still falls by 0.025 ps a period at the end of its 24 periods, so the check passes with little margin. The bench took 1,984 CPU s (threshold half 1,046 s, interpolator half 938 s).

The quadrant codes 16, 32 and 48 are still timed after 6 periods and carry the same tail. The steps into them read 15.2 ps against 13.5 ps for the wrap step into code 0, and the steps out of them 23.3 to 23.6 ps against 24.9 ps out of code 0. At ss_cold the steps beside a quadrant boundary are therefore off by about 1.6 ps. Every step is still inside its 5 to 30 ps window.

At the sign-off ss corner the longer bench still meets every grid row (`signoff sim signoff/saascan.toml grid --corner ss`, CTLE extracted with the larger long-setting capacitors): monitor interpolator steps 11.78 to 21.78 ps, CDR steps 11.72 to 21.71 ps, duty-cycle error 3.48 ps, largest threshold step 5.28 mV, span −158.1 / +153.4 mV, in 1,363 CPU s. tt and ff were not run again.
