# grid: threshold decisions at a 10 ps step, and the span at the CTLE output

Since superseded: the step rows are now located code by code at the CTLE output and the monitor-alone walk and its `_alone` figures are gone (`grid-threshold-at-ctle-output.md`). What follows describes the bench as it was.

## What failed
The threshold half of the grid bench ran with a 25 ps step limit and `trtol=1`. At ff the StrongARM regenerates in about 40 ps, so its decisions followed the time steps, and codes -28 to -23 scattered by about 1.5 mV (largest step 7.41 mV). The monitor was also driven from ideal sources through 400 ohm with no other slicer beside it, so the span it measured was not the one the CTLE output sees.

## Fix
Every transient of the threshold half now runs with a 10 ps step limit and the default truncation error, and both of its ngspice sessions use the project's `spice_session` module. The grid itself (trim at code 0, all 64 codes by bisection, and the decision memory) still runs on the monitor alone at the CTLE's output level through 400 ohm, because it needs several hundred clock cycles.

The span is then measured through `spice/front_end.spice` (pads, termination, bias, CTLE in the short setting and all five slicers). The four data and edge slicers are clocked at their own phases, the monitor at roam 0 with the trim found above, and the pads are driven from 50 ohm at 1.1 V. Codes 0, -32 and +31 are located by bisection of the pad level, and each threshold is read as the CTLE's differential output 20 ps before the monitor's clock rises, interpolated between the two levels of the final bracket. `thr_low_mv` and `thr_high_mv` are the end codes relative to code 0 at the CTLE output. The monitor-alone values are printed beside them as `thr_low_alone_mv` and `thr_high_alone_mv`, and the step rows come from the monitor-alone grid.

## What the runs showed
At the CTLE output the span is smaller than on the monitor alone, and the gap grows towards ff. At tt the highest code sits 0.3 mV short of +150 mV. The figures below are relative to code 0, from `signoff sim signoff/saascan.toml grid --corner X` (schematic).

| Corner | Span at the CTLE output | Span on the monitor alone | Steps on the monitor alone |
|---|---|---|---|
| tt | -154.7 / +149.7 mV | -164.2 / +158.7 mV | 4.98 to 5.35 mV |
| ss | -155.6 / +150.2 mV | -160.1 / +155.1 mV | 4.85 to 5.16 mV |
| ff | -158.0 / +153.2 mV | -187.6 / +181.1 mV | 5.48 to 6.29 mV |

If the gap spreads evenly over the codes, the monitor alone reads its steps at ff about 16 % larger than the CTLE output would, and its largest step (6.29 mV) misses the 6 mV row. We have not found which difference between the two decks causes this. The likely one is the monitor's own kickback into an ideal 400 ohm source with nothing but its own input capacitance, where the CTLE output carries about 110 fF of route and four other slicers. The steps must therefore also be measured at the CTLE output. With one operating point a transient, the front-end deck cost about 9 CPU s a transient at ss, so all 64 codes would take about 40 minutes a corner, and a single held transient needs about 11 ns of DAC settling for every one-code step.
