# Offset bench

`python3 scripts/offset.py` trims the four data and edge slicers and the monitor the way the
calibration will, then measures what offset is left. Each sample is one ngspice process, so
the mismatch drawn at parse time holds for the search and for the measurement.

## Testbench

The front end is `spice/front_end.spice`, as in the lane: `rx_pad` on each line, `rx_term`,
`rx_bias`, the CTLE in the long setting and the five slicers. A 50 ohm source per line at
1.1 V drives it through the board's 100 nF coupling capacitors. The
sources sit at the termination's common mode, so the coupling capacitors carry almost no DC.
The five slicers hang on the CTLE output and are clocked at 1 GHz through their own `clkbuf`
at the lane's phases for roam 0 (`de` and `mon` at 0, `ee` at 0.25 ns, `do` at 0.5 ns, `eo`
at 0.75 ns). The monitor's threshold code is 0. Each `q` carries 8 fF (the deserialiser's
first flip-flop and wire) and each `qb` 3 fF.

## Trim search

With `cal` high the CTLE's gates are tied to `vcm`, and every slicer is searched at once by the
binary search of `scripts/trim_search.py` for a ones density of one half. The search runs as
one transient that is stopped after each step with `stop when time > ...`, the codes are
altered, and the transient is resumed. A step is one settling cycle and then five decisions of
every slicer, read 0.8 ns after each clock edge, so a step costs 6.8 ns and the six steps 41 ns.
Every transient runs with a 10 ps maximum step, because the comparators decide in all of them.

Five decisions were needed when the step was coarse, because a slicer near its threshold
dithered (see offset-search-dither). With the 10 ps step no search step has shown a mixed
density, and the count stays at five because `offset_cal` matches this search decision for
decision. The count is odd because the search takes an even split at code 0 as balance.

## Residual

The trims are applied, `cal` goes low and a new transient starts from its operating point.
The line is held at zero differential for 3 ns, then taken to -36 mV and ramped to +36 mV over
28 ns, which moves the slicer input by about 0.66 mV a decision at tt behind the halved CTLE. The threshold of each slicer
is the level on a straight line fitted to the CTLE output where its ones density crosses one
half, and the residual is that level less the CTLE output averaged over the zero segment
(see offset-ramp-zero). Both are at the slicer input. A slicer whose decisions have not
settled at both ends of the ramp is measured again on a 240 mV ramp over 40 ns.

As a check of the method, tt sample 4 was run again with the line held at two DC levels. The
ramp put `de` 2.11 mV below the zero. Held 1.81 mV below the zero, `de` decided
1, 0, 1, 0, 1, 0, 1, 0, 1, and held 0.31 mV below it, 1, 1, 0, 1, 1, 1, 1, 1, 1. Its 50 % point
was therefore within 0.3 mV of the ramp's value, well inside the 1.3 mV step the ramp had with the first CTLE.

The bench prints the worst residual `residual_mv`, each slicer's residual and trim code,
`trim_failures` (searches that ended at full scale still on the wrong side), the CTLE output
zero and the ramp's step at the slicer.

## Results

Residuals at the slicer input in mV, with the trim code in parentheses, from
`signoff sim signoff/saascan.toml offset --corner tt`, `ss` and `ff` (schematic, mismatch,
seeds 1 to 10, five decisions a step, 10 ps step) with the stage-1 shunt in the CTLE. The
limit is 12 mV. The ss run stopped on sample 2 with an operating-point message that ngspice
had recovered from (see below), and that sample was run again by hand with the same header
and seed after the bench learnt to pass the message.

At tt:

| Sample | Worst | de | do | ee | eo | mon |
|---|---|---|---|---|---|---|
| 1 | 1.9 | +1.0 (-5) | -0.7 (+3) | -1.6 (0) | -1.9 (+2) | -0.4 (+9) |
| 2 | 1.2 | +0.3 (-7) | -0.7 (+7) | +1.1 (-7) | -1.2 (+5) | +0.9 (0) |
| 3 | 2.6 | +0.3 (+15) | 0.0 (+1) | -0.9 (+5) | -2.6 (+15) | -0.4 (+19) |
| 4 | 1.5 | -0.4 (+5) | +0.6 (-4) | -1.5 (+19) | +1.4 (-31) | -0.4 (+31) |
| 5 | 0.9 | +0.3 (+5) | +0.6 (-2) | +0.4 (-5) | +0.8 (-5) | +0.9 (-6) |
| 6 | 1.7 | -1.7 (0) | 0.0 (+8) | -0.9 (+5) | -1.2 (+17) | +0.3 (-6) |
| 7 | 1.6 | +1.0 (-9) | +0.6 (-16) | +0.5 (-11) | +0.1 (-6) | +1.6 (-1) |
| 8 | 1.1 | -1.1 (0) | -0.1 (+5) | +0.5 (-1) | +0.1 (-1) | -1.1 (+7) |
| 9 | 1.2 | -1.1 (+4) | -0.7 (+7) | -0.2 (+14) | -1.2 (+7) | +0.3 (+12) |
| 10 | 0.5 | +0.3 (-5) | 0.0 (+2) | -0.2 (0) | -0.5 (+5) | +0.3 (-1) |

At ss:

| Sample | Worst | de | do | ee | eo | mon |
|---|---|---|---|---|---|---|
| 1 | 3.1 | +2.3 (-4) | -0.9 (+3) | -1.1 (0) | -1.5 (+2) | -3.1 (+7) |
| 2 | 1.5 | +1.2 (-6) | -1.5 (+6) | -0.1 (-7) | -0.5 (+4) | +1.2 (-1) |
| 3 | 1.5 | -0.4 (+11) | +0.1 (+1) | -0.2 (+4) | -1.5 (+13) | -1.2 (+16) |
| 4 | 1.1 | -1.1 (+1) | +0.1 (-2) | -0.9 (+14) | -0.5 (-19) | -0.3 (+17) |
| 5 | 1.1 | -0.3 (+4) | +0.1 (-2) | +0.7 (-4) | +1.1 (-5) | -0.3 (-6) |
| 6 | 2.2 | -2.0 (0) | -0.8 (+6) | -0.1 (+5) | -2.2 (+13) | +1.3 (-3) |
| 7 | 2.2 | +1.3 (-8) | +1.7 (-13) | -0.1 (-10) | +0.3 (-5) | +2.2 (-1) |
| 8 | 1.9 | -1.2 (0) | -1.6 (+2) | +1.5 (0) | +1.9 (-1) | -1.2 (+6) |
| 9 | 0.8 | -0.3 (+4) | -0.8 (+5) | -0.1 (+12) | -0.6 (+7) | -0.3 (+10) |
| 10 | 1.4 | +1.3 (-4) | +0.9 (+2) | -0.1 (0) | -1.4 (+4) | +0.5 (-1) |

At ff:

| Sample | Worst | de | do | ee | eo | mon |
|---|---|---|---|---|---|---|
| 1 | 2.1 | +0.7 (-5) | -1.2 (+3) | -0.8 (0) | -2.1 (+2) | +0.1 (+9) |
| 2 | 1.2 | +0.1 (-8) | -1.2 (+7) | -0.3 (-8) | 0.0 (+7) | -0.4 (0) |
| 3 | 1.3 | -1.0 (+16) | -1.3 (0) | +0.3 (+6) | 0.0 (+18) | -0.4 (+20) |
| 4 | 7.8 | -1.0 (+6) | -0.3 (-5) | -0.6 (+23) | +7.8 (-31) | -4.8 (+31) |
| 5 | 1.6 | -0.4 (+5) | -0.1 (-2) | +0.8 (-5) | +1.6 (-5) | +0.1 (-10) |
| 6 | 1.4 | -1.0 (0) | -0.7 (+9) | -1.4 (+5) | 0.0 (+20) | +0.7 (-6) |
| 7 | 1.0 | +0.7 (-10) | +1.0 (-17) | +0.8 (-12) | +0.6 (-6) | +0.7 (-3) |
| 8 | 1.1 | -0.4 (+1) | -0.1 (+5) | +0.3 (-1) | -1.1 (0) | -1.0 (+9) |
| 9 | 1.5 | -0.4 (+5) | -0.7 (+7) | -0.3 (+16) | 0.0 (+9) | -1.5 (+13) |
| 10 | 0.7 | +0.1 (-6) | -0.7 (+2) | +0.3 (0) | -0.6 (+6) | +0.7 (-1) |

The worst is 2.6 mV at tt, 3.1 mV at ss and 7.8 mV at ff. In sample 4 the trim range runs
out: `eo` ends at -31 and `mon` at +31 still on the wrong side at tt and at ff, and the bench
prints `trim_failures = 2` for both. At tt both still land within 1.5 mV, but at ff `eo` is
left 7.8 mV high and `mon` 4.8 mV low, so that sample's offsets reach past the ±40 mV of the
trim DAC. No other search ended at full scale, and the widest code elsewhere was 23.

The ss run stopped on sample 2 because a xhigh-poly resistor's body expression overflowed in
a Newton step of the first operating point ("out of range for ^"). ngspice then completed the
point by gmin stepping. `scripts/spice_session.py` now passes that message only when a
completed gmin or source stepping follows it in the same output.

## Run time

One sample took 306 s at tt on the first bench. With the changes below and a 10 ps step
everywhere (see offset-time-step) it takes about 250 s to 275 s at tt and up to about 380 s
at ff, one thread on a shared machine. A 50 ps maximum step took a sample to about 140 s, but
at ff it let the decisions follow the time points.

| Change | Effect |
|---|---|
| `.option klu` in place of the default sparse solver | 6.2 ns of transient, 22.4 s to 16.7 s |
| one transient with stop and resume in place of a new operating point and warm-up cycle each step | 6 operating points (2 s to 3 s each) and a warm-up cycle a step saved |

Clocking all five slicers on one phase during the search was tried and dropped. It needed
fewer time points but about ten Newton iterations each, and 6.2 ns cost 15.7 s against 13.8 s
at the lane's phases. The search therefore keeps the lane's phases and adds no kickback
coupling that the lane does not have. The earlier resistor-string `thr_dac` (544 resistors and
261 pfets) took about 20 s of the parse and 70 % of every time step, and the current one is
much smaller.
