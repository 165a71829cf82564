# Offset bench

`python3 scripts/offset.py` trims the four data and edge slicers and the monitor the way the
calibration will, then measures what offset is left. Each sample is one ngspice process, so
the mismatch drawn at parse time holds for the search and for the measurement.

## Testbench

The front end is the lane's: a 50 ohm source per line at 1.1 V, the board's 100 nF coupling
capacitors, `rx_pad` on each line, `rx_term`, `rx_bias` and the CTLE in the long setting. The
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

Five decisions are needed even though ngspice's devices are silent. Near its threshold a
slicer dithers with its own and its neighbours' last decisions in a pattern a few cycles
long (see offset-search-dither), and five consecutive decisions take the density of that
pattern. The count is odd because the search takes an even split at code 0 as balance.

## Residual

The trims are applied, `cal` goes low and a new transient starts from its operating point.
The line is held at zero differential for 3 ns, then taken to -36 mV and ramped to +36 mV over
28 ns, which moves the slicer input by about 1.3 mV a decision. The threshold of each slicer
is the level on a straight line fitted to the CTLE output where its ones density crosses one
half, and the residual is that level less the CTLE output averaged over the zero segment
(see offset-ramp-zero). Both are at the slicer input. A slicer whose decisions have not
settled at both ends of the ramp is measured again on a 240 mV ramp over 40 ns.

As a check of the method, tt sample 4 was run again with the line held at two DC levels. The
ramp put `de` 2.11 mV below the zero. Held 1.81 mV below the zero, `de` decided
1, 0, 1, 0, 1, 0, 1, 0, 1, and held 0.31 mV below it, 1, 1, 0, 1, 1, 1, 1, 1, 1. Its 50 % point
is therefore within 0.3 mV of the ramp's value, well inside the ramp's 1.3 mV step.

The bench prints the worst residual `residual_mv`, each slicer's residual and trim code,
`trim_failures` (searches that ended at full scale still on the wrong side), the CTLE output
zero and the ramp's step at the slicer.

## Results

Residuals at the slicer input in mV, with the trim code in parentheses, from
`signoff sim signoff/saascan.toml offset --corner tt` and `--corner ss` (schematic, mismatch,
seeds 1 to 10, five decisions a step), with the comparators' 3 um drain resets and the
current-steering `thr_dac`. The limit is 12 mV. Every search ended inside the trim range.

At tt:

| Sample | Worst | de | do | ee | eo | mon |
|---|---|---|---|---|---|---|
| 1 | 4.4 | +3.1 (-25) | +1.1 (-11) | -4.4 (-8) | +0.2 (-8) | +0.5 (+0) |
| 2 | 4.3 | +3.1 (+26) | -0.1 (+5) | -0.5 (+5) | -1.1 (-7) | +4.3 (+0) |
| 3 | 5.9 | -0.8 (-9) | +3.9 (-9) | +2.2 (-5) | -1.2 (+12) | +5.9 (-7) |
| 4 | 2.1 | -2.1 (+19) | +1.2 (-14) | -0.5 (-9) | +1.5 (+0) | -2.1 (-8) |
| 5 | 5.4 | -2.1 (+4) | -5.4 (+2) | -0.4 (-12) | -1.1 (-2) | -0.8 (-5) |
| 6 | 1.2 | +0.5 (-6) | +1.2 (-16) | -0.5 (-12) | +0.2 (-2) | +0.5 (-8) |
| 7 | 5.7 | -0.8 (-4) | +2.5 (-20) | -5.7 (-26) | -2.5 (+13) | -2.1 (-20) |
| 8 | 3.1 | +1.8 (-10) | +2.5 (-3) | -3.1 (+12) | +2.8 (-3) | +1.8 (-15) |
| 9 | 3.8 | +1.8 (+0) | +3.8 (+4) | -1.8 (+7) | -1.2 (-8) | +0.5 (-3) |
| 10 | 1.1 | +0.5 (-9) | +1.1 (-5) | -0.5 (+8) | +0.1 (-13) | -0.8 (-10) |

At ss:

| Sample | Worst | de | do | ee | eo | mon |
|---|---|---|---|---|---|---|
| 1 | 3.9 | +3.9 (-15) | +0.1 (-11) | -0.3 (-7) | -1.1 (-7) | -0.7 (+1) |
| 2 | 2.1 | -2.1 (+19) | -1.4 (+5) | -0.2 (+5) | +0.5 (-6) | -0.6 (-2) |
| 3 | 10.0 | +0.9 (-6) | +10.0 (-7) | +1.3 (-5) | +0.5 (+8) | -0.8 (-2) |
| 4 | 2.2 | -2.2 (+13) | +1.7 (-7) | -0.3 (-5) | +0.5 (+0) | +0.9 (+4) |
| 5 | 2.2 | -2.2 (+2) | +0.1 (+6) | +1.3 (-10) | +0.5 (+0) | +0.9 (-4) |
| 6 | 2.0 | +0.9 (-6) | +1.7 (-14) | -0.3 (-9) | +2.0 (-1) | +0.9 (-7) |
| 7 | 3.3 | +0.9 (+0) | +3.3 (-16) | -1.9 (-15) | -1.1 (+8) | +2.5 (-11) |
| 8 | 2.2 | +0.9 (-10) | +1.7 (-3) | -1.8 (+7) | +0.5 (-1) | -2.2 (-13) |
| 9 | 0.9 | +0.9 (+0) | +0.1 (+2) | -0.3 (+6) | +0.5 (-5) | -0.7 (-4) |
| 10 | 3.8 | +3.8 (-6) | +0.1 (-5) | -0.3 (+2) | +1.9 (-11) | +0.8 (-9) |

The worst is 5.9 mV at tt and 10.0 mV at ss (`do`, see offset-neighbour-coupling). The
residuals are several times the half-step of the trim (0.65 mV) because each slicer's
threshold moves with the decisions around it, in the search as on the ramp. The largest codes were -25 and +26 (`de`) and -26 (`ee`), so at least five codes of the
range were left in every search.

## Open at ff

At ff the bench stops on samples 1 and 2 with no threshold within either ramp. On the 240 mV
ramp `do`, `ee` and `mon` (and `de` in sample 2) repeat patterns such as 0, 0, 1, 1 across the
whole ±50 mV at the slicer input, while `eo` switches once and the CTLE output stays within
0.3 mV of its fitted line at every sampling instant. With the line held at DC, 10 mV above the
zero at the slicer input, the same slicers decide steadily. The cause is not yet found.

## Run time

One sample took 306 s at tt on the previous bench. It now takes 116 s to 160 s at tt (138 s
on average) and 90 s to 140 s at ss (113 s on average), one thread on a shared machine, with
the changes below.

| Change | Effect |
|---|---|
| `.option klu` in place of the default sparse solver | 6.2 ns of transient, 22.4 s to 16.7 s |
| maximum step 50 ps (`tran 10p ... 0 50p`) in place of the 10 ps step | 16.7 s to 13.8 s, same trims and residuals within one ramp step |
| one transient with stop and resume in place of a new operating point and warm-up cycle each step | 6 operating points (2 s to 3 s each) and a warm-up cycle a step saved |

Clocking all five slicers on one phase during the search was tried and dropped. It needed
fewer time points but about ten Newton iterations each, and 6.2 ns cost 15.7 s against 13.8 s
at the lane's phases. The search therefore keeps the lane's phases and adds no kickback
coupling that the lane does not have. The earlier resistor-string `thr_dac` (544 resistors and
261 pfets) took about 20 s of the parse and 70 % of every time step, and the current one is
much smaller.
