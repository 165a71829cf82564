# thr_dac: the threshold step centred in its window

## What failed

The monitor's threshold rows ask for a span of at least ±150 mV at the CTLE output and no step above 6 mV, at every corner. Code +31 is 31 steps above code 0, so the mean step must be at least 150/31 = 4.84 mV. The clean-clone sign-off run read a largest step of 5.09 mV at tt (5.28 at ss, 5.39 at ff), only 5 % above that floor and 18 % below the ceiling. Both the span and the step scale with `vref`, because the DAC's unit current is `vref`/12R, so a die with `vref` a few percent low lost the span while the ceiling had room to spare (review V2).

## Fix

The load of each output (`RLP`, `RLN`, nine high-po units in parallel beside one 24.1 µm common-mode unit) sets the step for a given unit current. Its units go from 22.1 to 23.8 µm, which raises the load from 2.24 to 2.39 kΩ a side and the step by 6.6 %. The sizing was done with a DC sweep of `thr_dac` with `rx_bias` at tt (4.806 mV a code at the DAC output before, 5.125 mV after, `vref` 1.2042 V), from the ratio of the largest step at the CTLE output to the DAC step in the grid run. The load units stay long, so their heads remain a small share and the step still follows a ratio of like resistors (`thr_dac-string-ratio.md`). The current in the cell is unchanged, and the output common mode is still servoed to 13/12 of `vref`.

The target is a largest step of 5.4 mV at the CTLE output with `vref` at 1.200 V, the value that the bandgap's redesign centres on. That is close to the middle of the 4.84 to 6 mV window, so a `vref` spread of about ±10 % fits on both sides of it at tt.

## Results

From `signoff sim signoff/saascan.toml grid --corner tt` and `... --corner ss,ff -j 1` on commit e9b1c31 (CTLE extracted, the rest schematic). The last column scales the largest step to `vref` = 1.200 V.

| Corner | `vref` | Lowest / highest threshold | Largest / smallest step | Mean step | Largest step at 1.200 V |
|---|---|---|---|---|---|
| tt | 1.2042 V | −168.3 / +163.7 mV | 5.42 / 5.04 mV | 5.27 mV | 5.40 mV |
| ss | 1.1912 V | −168.6 / +163.9 mV | 5.46 / 4.80 mV | 5.28 mV | 5.50 mV |
| ff | 1.2063 V | −178.4 / +173.2 mV | 5.74 / 5.33 mV | 5.58 mV | 5.71 mV |

Before the change the same bench read −157.8 / +153.4 mV at tt and a largest step of 5.09, 5.28 and 5.39 mV at tt, ss and ff. The DAC's settling after a full-scale code change (`thr_settle_ns`) grows with the load from 17.3 to 18.3 ns at tt and from 20.5 to 21.5 ns at ss (17.1 ns at ff both times). The scan's discard time assumes 40 ns (`doc/interfaces.rst`), so it still holds.

## What remains

At ff the largest step sits 4.3 % under the ceiling, against 9 % at tt, because the monitor's step at the CTLE output is a larger multiple of the DAC's own step there. The DAC's mean step from the DC sweep is 5.125, 5.080 and 5.141 mV at tt, ss and ff, and the mean step at the CTLE output is 1.03, 1.04 and 1.09 times that. The crossed corners spread further (`crossed-corners.md`), and their step was not measured again. Before this change they read a largest step of 6.54 mV at ff_hot_low and 6.14 mV at ss_passives_low, and a span of −162.5 / +157.2 mV (a mean step of 5.07 mV) at ss_cold. Scaled by 6.6 % the first two would be about 6.97 and 6.55 mV.

No single centring holds all four crossings. Scaling every step by s, ss_cold keeps its span only for s ≥ 4.84/5.07 = 0.95, while ff_hot_low meets 6 mV only for s ≤ 6/6.54 = 0.92. Those corners need a DAC gain that tracks what moves the comparator's weighting with temperature and the resistor corner, which is left to the DAC's next revision.
