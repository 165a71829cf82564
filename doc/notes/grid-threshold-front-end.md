# grid: threshold decisions at a 10 ps step, and the span at the CTLE output

## What failed
The threshold half of the grid bench ran with a 25 ps step limit and `trtol=1`. At ff the StrongARM regenerates in about 40 ps, so its decisions followed the time steps, and codes -28 to -23 scattered by about 1.5 mV (largest step 7.41 mV). The monitor was also driven from ideal sources through 400 ohm with no other slicer beside it, so the span it measured was not the one the CTLE output sees.

## Fix
Every transient of the threshold half now runs with a 10 ps step limit and the default truncation error, and both of its ngspice sessions use the project's `spice_session` module. The grid itself (trim at code 0, all 64 codes by bisection, and the decision memory) still runs on the monitor alone at the CTLE's output level through 400 ohm, because it needs several hundred clock cycles.

The span is then measured through `spice/front_end.spice` (pads, termination, bias, CTLE in the short setting and all five slicers). The four data and edge slicers are clocked at their own phases, the monitor at roam 0 with the trim found above, and the pads are driven from 50 ohm at 1.1 V. Codes 0, -32 and +31 are located by bisection of the pad level, and each threshold is read as the CTLE's differential output 20 ps before the monitor's clock rises, interpolated between the two levels of the final bracket. `thr_low_mv` and `thr_high_mv` are the end codes relative to code 0 at the CTLE output. The monitor-alone values are printed beside them as `thr_low_alone_mv` and `thr_high_alone_mv`, and the step rows come from the monitor-alone grid.
