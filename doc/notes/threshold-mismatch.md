# Monitor threshold under mismatch

`make threshold-mismatch` runs the grid's threshold half under ten fixed-seed mismatch samples at tt, ss and ff, from `mismatch/saascan_threshold_mismatch.toml`. That configuration lies outside `signoff/`, so CI does not run it. Its bench is `scripts/grid.py --part threshold`, the same monitor-alone trim and memory runs and the same walk of every code through the front end as in the `grid` bench, and its rows are the specification's four threshold rows with `samples = 10`. The target prints every sample's figures after the verdict. A sample costs 475 to 735 CPU s, so the 30 samples take about six CPU hours, or three to four hours on two cores.

## Recorded run

The run recorded here was made on commit e9b1c31, with the threshold step centred at 5.4 mV (`thr_dac-step-centring.md`) and the bandgap before its redesign, so `vref` still spreads by several percent. The run that counts is to be repeated once the new bandgap is in. It was not the make target's own run. The samples were run corner by corner, one at a time, with `signoff sim mismatch/saascan_threshold_mismatch.toml threshold --corner ff -j 1` and `... --corner ss -j 1`, and stopped when time ran out. Sample k is drawn with seed k in both, so these are the make target's samples. Samples 1 to 7 ran at ff and 1 to 6 at ss. Samples 8 to 10 there, and every tt sample, were not run.

CTLE extracted, the rest schematic. The code-0 column is where code 0 decides at the CTLE output. The span and the steps are taken relative to it.

| Corner | Sample | `vref` | Monitor trim | Code 0 | Lowest / highest threshold | Largest / smallest step | Rows missed |
|---|---|---|---|---|---|---|---|
| ff | 1 | 1.208 V | 23 | 19.2 mV | −147.2 / +145.1 mV | 5.78 / 3.70 mV | low, high |
| ff | 2 | 1.155 V | 6 | 4.0 mV | −193.1 / +186.5 mV | 7.70 / 5.66 mV | step |
| ff | 3 | 1.129 V | 0 | 7.7 mV | −200.5 / +196.2 mV | 7.19 / 5.54 mV | step |
| ff | 4 | 1.140 V | 0 | 4.2 mV | −199.5 / +193.9 mV | 7.83 / 4.98 mV | step |
| ff | 5 | 1.008 V | 12 | 13.2 mV | −144.5 / +137.5 mV | 5.59 / 3.84 mV | low, high |
| ff | 6 | 1.150 V | 13 | no figure | no figure | no figure | bench stopped |
| ff | 7 | 1.133 V | 18 | 4.2 mV | −164.4 / +154.6 mV | 6.11 / 4.58 mV | step |
| ss | 1 | 1.193 V | 19 | 27.1 mV | −126.8 / +127.1 mV | 4.86 / 3.32 mV | low, high |
| ss | 2 | 1.105 V | 3 | 2.8 mV | −179.2 / +173.3 mV | 6.93 / 5.35 mV | step |
| ss | 3 | 1.086 V | 0 | 6.3 mV | −257.9 / +260.2 mV | 9.64 / 7.32 mV | step |
| ss | 4 | 1.115 V | 0 | 8.4 mV | −223.3 / +216.5 mV | 8.25 / 5.84 mV | step |
| ss | 5 | 0.919 V | 6 | 9.4 mV | −128.0 / +122.3 mV | 4.84 / 3.55 mV | low, high |
| ss | 6 | 1.129 V | 8 | 16.8 mV | −242.7 / +237.7 mV | 8.35 / 6.88 mV | step |

## What the samples show

Every finished sample misses at least one row, in either direction. ff sample 6 stopped in the walk through the front end, where a cycle preset 60 mV below the level under test decided one, so it gave no figures and counts as failed. The span runs from ±125 to ±259 mV and the largest step from 4.8 to 9.6 mV between samples, while the window between the 4.84 mV mean step that ±150 mV needs and the 6 mV ceiling is only a ratio of 1.24. No centring of the DAC's step can hold such a spread.

`vref` does not scale the span as the DAC alone would. Most samples with `vref` from 1.086 to 1.155 V read spans well beyond the nominal ±176 mV at ff and ±166 mV at ss, although the DAC's step falls with `vref`, while ss sample 5 at 0.919 V reads one of the narrowest. At nominal `vref`, the samples whose monitor needed a large trim code (23 and 19) read the narrowest spans. The monitor's threshold weight at the CTLE output therefore carries most of the spread, and it depends on the operating point that `vref` sets through the CTLE's output level and the DACs' common mode. The bandgap's redesign holds `vref` within about 0.8 % sigma, so the widest excursions should shrink, and the repeated run will show how much of the spread is left.

The threshold DAC's own matching adds to it. A DC sweep of `thr_dac` with `rx_bias` over all 64 codes under ten mismatch seeds (schematic, a deck of its own, tt and ff) gives a mean step per volt of `vref` from 4.3 % under to 5.7 % over its nominal, and single steps from 0.54 to 1.27 times the mean, mostly at the binary carries (codes −16, −8, 0 and +16). With four times the area in the sink units, their diode and the PMOS mirror, the same sweep at tt halves the gain spread and keeps single steps between 0.83 and 1.10 times the mean. At ff, where the nominal largest step is 5.74 mV, even that DNL would take some dice over 6 mV.

The comparator's surroundings matter as well. The monitor alone, driven through 400 Ω at the CTLE's output level, reads a mean step of 4.92 mV at ff sample 2 at trim codes −20, 0, 6 and 20 alike, against 6.03 mV for the same sample in the front end. Without mismatch at ff the monitor alone puts code −32 at −223 mV, against −178 mV in the front end. This run does not take that difference apart.

The bench trims the monitor alone, so in the front end code 0 sits up to 27 mV away from zero under mismatch. The lane's calibration trims through the CTLE instead, which this bench does not copy.

## Next step

The run is repeated with the new bandgap. If the spread still exceeds the window, the monitor's threshold gain must be measured and trimmed on each die (two codes against a known level through the CTLE in its cal setting, setting the DAC's unit current), or the threshold applied where the comparator's weighting does not scale it, and the DAC's binary carries need more area or thermometer-coded upper bits. None of this is built yet. Each miss stands in `signoff/pending`.
