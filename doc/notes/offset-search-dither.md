# Offset bench: one decision a search step

## What failed

With one decision per search step (after one settling cycle), tt sample 1 of the `offset` row
ended with residuals of 9.6 mV on `ee` and 8.0 mV on `mon`, while `de`, `do` and `eo` were
within 1.1 mV. Samples 2 and 3 gave 3.4 mV and 3.7 mV worst. These runs used the comparators
with the 1 um drain resets.

## Cause

ngspice adds no device noise, but a slicer's decision at a fixed code still changed from cycle
to cycle. In sample 1, `ee` at code -8 decided 0, 1, 0 and `mon` at code -16 decided 1, 1, 0,
and on the residual ramp both mixed ones and zeros over a band several decisions wide instead
of switching once. Two effects add up. A comparator whose drains are not fully precharged
favours the opposite of its last decision (see slicer-precharge). And the CTLE output at
`ee`'s sampling instant moves by about 2 mV with the decisions of `de` and `mon`, which sample
250 ps earlier. A single decision per step lands anywhere in the resulting band.

## Fix

Each step now takes several decisions after the settling cycle and uses their density. With
four, the same sample and cells (hand run in the sign-off environment) gave 4.7 mV worst
instead of 9.6 mV (`ee` 3.2 mV, `mon` -4.7 mV). An even count has a flaw of its own, because
the search ends at code 0 when the first step splits evenly. With the drain resets at 3 um,
tt sample 2 did just that for `mon` (1, 0, 0, 1 at code 0) and left it at 5.7 mV. The count
is now five, and a step costs 4 ns more than with one decision.

The residual measurement counts zeros along the ramp, so it reads the middle of a band rather
than one edge of it.

## With the 10 ps step

The runs above used a 50 ps maximum step (see offset-time-step). Rerun with a 10 ps step and the halved CTLE gain (ctle-gain-monitor-span), every one of the 114 search steps of the tt and ss rows decided five of five or none of five, so the dither described here does not appear any more in the search. Part of what was read as dither was probably the coarse step. The count stays at five because `offset_cal` is built to match this search decision for decision, and the five decisions cost 4 ns a step.
