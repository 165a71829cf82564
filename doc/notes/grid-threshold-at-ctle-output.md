# grid: the monitor's threshold span and steps at the CTLE output

## What failed
In the CI run of the previous revision the span row missed at tt: code +31 sat 149.66 mV
above code 0 at the CTLE output, against at least 150 mV. The step row missed at ff: 6.29 mV
against at most 6 mV. The span came from three codes located through the front end, the steps
from every code on the monitor alone, driven from 400 ohm at the CTLE's output level.

## Causes
- The span is set by `thr_dac`'s unit current times its loads, and the ratio of the threshold
  pair's weight to the input pair's at the CTLE output. At tt it was 0.2 % short.
- The monitor alone read its span 6 % (tt) to 18 % (ff) wider than the CTLE output did
  (ff: 181.1 against 153.2 mV at the top), and its steps grew towards both ends, from 5.48 mV
  near code 0 to 6.29 mV at codes 29 to 31 at ff. The 400 ohm source has none of the CTLE
  output's capacitance, so the monitor's kickback moves its own input further, more so the
  more unbalanced the threshold pair. The steps were taken on a stand-in, not where the
  monitor works.

## Fixes and attempts
1. `thr_dac`'s load units from 20.87 um to 21.3 um long, 2 % more load: the DAC's own step
   rises from 4.57 to 4.65 mV at tt, and the span at the CTLE output to −157.6 / +152.4 mV
   (tt), −158.6 / +153.1 mV (ss) and −160.9 / +156.0 mV (ff) (hand runs of
   `scripts/grid_threshold.py` with the previous step method, schematic). The monitor
   alone's largest step went up with it, to 6.41 mV at ff.
2. Every code located through the front end, every slicer clocked, with each code's drive
   turned into the CTLE output through one map of drive to output for all codes. The steps
   then read 3.73 to 6.37 mV at tt and 3.39 to 6.66 mV at ss, with errors in pairs of
   neighbouring codes: a code's threshold was interpolated between drives that other codes
   had run, and the CTLE output at the sampling instant carries the last decision's kickback,
   which depends on the threshold code.
3. The same walk with the drive-to-output map kept apart for each code (`Monitor.transfer`
   by code, pytest case in `tests/test_grid_threshold.py`). Hand runs, schematic:

| Corner | Lowest / highest | Step, smallest to largest | CPU s |
|---|---|---|---|
| tt | −157.6 / +152.4 mV | 4.64 to 5.07 mV | 952 |
| ss | −158.6 / +153.1 mV | 4.36 to 5.29 mV | 871 |
| ff | −161.0 / +156.0 mV | 4.75 to 5.22 mV | 1,099 |

The walk through the front end costs about 900 CPU s a corner against about 365 s for the old
walk on the monitor alone, which the trim DAC's cheaper decoding pays for
(`trim_dac-shared-sign-pair.md`). The monitor alone is still used for its trim and its
decision memory at code 0.
