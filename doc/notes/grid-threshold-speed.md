# grid: threshold half too slow, and thresholds that moved with the time step

## What failed
The threshold half of the `grid` bench took about 6.8 s a transient and 14 minutes for half of the 64 codes at tt. Its staircase search also stopped on decisions that were not monotonic in the input, and near its threshold the monitor decided 1,0,1,0 at a fixed input.

## Cause
Most of the time went into the old threshold DAC (see `thr_dac-current-steering.md`). The alternation and much of the scatter came from the integration. With the deck's 25 ps step limit and default truncation error, at ff the threshold of a code moved by up to 1 mV from one transient to the next, and the input-referred step came out at 4.8 mV. The same codes gave 5.46 mV at a 10 ps limit and 5.26 mV at 5 ps and at 2.5 ps. With the 25 ps limit the threshold after a one decision was 1.4 to 2.6 mV above the threshold after a zero at tt, and a rising staircase moved the threshold by about 0.5 mV with the spacing of its levels.

## Fix
The deck now runs with `trtol=1` and keeps the 25 ps step limit. Codes 0 to 7 at ff then give steps of 5.17 to 5.30 mV (about 1.3 % under the 2.5 ps run), for about 1.8 times the CPU time of the old setting and a quarter of that of a 5 ps limit.

Each decision follows a preset cycle 60 mV below it, beyond the trim range, so every measured cycle has the same history, and the bench checks that every preset cycle decided zero. The threshold of each code is found by bisection to 0.125 mV, one decision a transient, starting from a 0.5 mV window around the value extrapolated from the two codes before it. Both ends of the final bracket are decided, and a window that misses is moved past its edge, four times as far each time. Code 0 starts from an 8 mV window after the trim search.

The decision memory is still measured. At code 0 the bench finds the threshold after a one (preset 60 mV above), prints its difference from the threshold after a zero as `thr_memory_mv`, and logs the decisions at an input held halfway between both. With the present deck it is 0.06 mV at tt and -0.19 mV at ss, within the 0.125 mV resolution.

## Still open at ff
The sign-off run at ff (tt and ss are clean) shows two problems. Steps near the middle of the range are 5.2 to 5.6 mV, but from code -28 to -23 the thresholds scatter by about 1.5 mV (steps 7.41, 4.98, 3.91, 4.10, 6.16 and 6.35 mV), and the end steps reach 5.9 mV. The scatter looks like the integration error above returning at large thresholds, and the next thing to try is a 10 ps step limit together with `trtol=1`, which about doubles the threshold half's run time.

At ff the operating point of `rx_bias` also passes through a failed dynamic gmin step in which a resistor expression overflows ("out of range for ^" in `xbias.xr4`). ngspice recovers through true gmin stepping, but both halves of the bench treat the message as a failed run. `.nodeset` guesses for `vbn`, `vref` and the inner bias nodes cleared it from the threshold half and from eight codes of the interpolator half, but one of the 64 interpolator operating points still printed it.
