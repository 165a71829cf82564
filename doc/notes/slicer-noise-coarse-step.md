# Slicer noise bench: the coarse S-curve was a bare step at ff

## What failed

At ff the coarse pass (±4 mV in 1 mV steps, four decisions a level) decided all 0 or all 1 at
every level, and the fit stopped with "no level between all 0 and all 1".

## Cause

The noise at ff is near 0.5 mV rms, so the S-curve rises within about one step of 1 mV, and four
decisions a level rarely catch the edge.

## Fix

The coarse pass now spans ±3 mV in 0.5 mV steps, three decisions a level. When it is still a
bare step, the centre is taken between the last level of zeros and the first of ones, and half
the step stands in for sigma in sizing the fine pass. The figure itself always comes from the
fit over both passes, which must rise through levels that are neither all 0 nor all 1.
