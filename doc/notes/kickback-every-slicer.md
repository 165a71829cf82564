# Kickback bench: every data and edge slicer

The `kickback` bench used to measure only the even data slicer `de`, while the budget allows at most 3 mV of kickback from the monitor on any slicer. It now searches each of `de`, `do`, `ee` and `eo` in turn with the same procedure: the idle threshold first, then the monitor at roams −16, −8, −4, −2, 0, +2, +8 and +16 at threshold codes −32 and +31, then every roam around the worst coarse point. While one slicer is searched the other three sit at trim +31 and decide firmly, and the monitor's trim is zero. A slicer in the first half of the clock period is read in the last of the two cycles of each roam point, and one in the second half in the first, so the monitor firings on both sides of its decision share the roam.

The front end is now `spice/front_end.spice`, driven through the pads and the termination by DC line levels from 50 Ω a side, and the clocks come through 50 Ω. The line levels reach the slicer at about 0.15 of their value behind the termination and the halved CTLE, so the search steps and tolerance are four times those at the CTLE input, about 0.4 mV at the slicer.

The bench prints `data_shift_mv`, `worst_roam` and `worst_thr_code` for `de` as before, `shift_X_mv`, `roam_X` and `thr_code_X` for each slicer, and the worst of all as `worst_any_shift_mv`, `worst_any_roam`, `worst_any_thr_code` and `worst_any_slicer` (0 to 3 for `de`, `do`, `ee`, `eo`). The monitor code that the lane should run at is that worst code.

## Results

From `signoff sim signoff/saascan.toml kickback --corner tt` on the schematic (84 transients, about 35 minutes of one thread):

| Slicer | Worst shift | Roam | Threshold code |
|---|---|---|---|
| de | 1.59 mV | 0 | +31 |
| do | 0.68 mV | −6 | +31 |
| ee | 1.59 mV | +13 | +31 |
| eo | 1.97 mV | −16 | +31 |

The worst monitor code at tt is therefore roam −16 at threshold code +31, on `eo`, where the monitor's rising edge at roam −16 coincides with `eo`'s sampling instant a quarter period ahead of the data clock. Each shift is the middle of its last bracket, which is 0.45 mV wide at the slicer.

The ss and ff corners have not been run with this bench. The last full sign-off run, on the old bench with `de` alone, gave 1.77 mV at ss and 2.32 mV at ff.

## Run time

Four slicers take four times the transients of one, so the bench now carries `minutes = 60` in `signoff/saascan.toml`. A transient of the coarse schedule is 16 clock cycles from a fresh operating point.
