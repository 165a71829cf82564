# rx_lane: supply ammeters and the operating point

## What failed

The lane's energy is split by four zero-volt sources inside `rx_lane`, one
for each block group (front end, slicers, clock path, deserialiser). The tt
runs passed and the four parts summed to the total within 0.01 %. At ss and
ff the first runs with the ammeters stopped before the PRBS transient began:

| Corner | Code | Message |
|---|---|---|
| ff | 1 | every operating-point method failed, then `Timestep too small; initial timepoint: trouble with node "xlane.xdeser.xse1.s1"` |
| ss | 43 | dynamic gmin stepping completed, then `Timestep too small; time = 1e-14` at `xlane.xpicdr.xconve.zb` |

## Cause

The lane's operating point was marginal before the ammeters. At ff with
code 1 and no ammeters, direct Newton reports a singular matrix at
`xlane.xctle.div2_b`, dynamic gmin stepping fails and true gmin stepping
completes. KLU has a relative pivot tolerance only, and it reports
singular matrices during gmin stepping that a solver with an absolute
tolerance does not. The four extra branches change the factorisation enough
that true gmin and source stepping fail as well at ff. At ss the stepping
ends on a point from which the cml2cmos output latch cannot take a first
step.

We checked the same deck at the same codes with one change at a time (a
0.3 ns transient each): without the ammeters it passes at ff and ss; with
them and the sources moved to the end of the subcircuit, turned round, in
parallel with 1 kΩ, with `itl1=500`, with `gminsteps=40` or with
`noopiter` it still fails at ff. It passes with `rshunt=1e12` (source
stepping completes) and with `pivrel=1e-2` (the transient operating point
completes).

## Fix

The lane runs with `.options klu pivrel=1e-2`, a solver setting that adds
no element. `rshunt` would have put a resistor on every node.

With it, `signoff sim signoff/saascan.toml lane --corner tt,ss,ff` runs at
every corner with the same codes that failed (tt 54, ss 43, ff 1). At tt
the figures match the run without the option (edge offset −27.74 against
−27.72 ps, energy 11.658 pJ/bit in both), and the PRBS run took 2.46 CPU s
a bit against 2.68 before.

| Energy (pJ/bit) | tt | ss | ff |
|---|---|---|---|
| Front end | 2.859 | 2.584 | 2.969 |
| Slicers and monitor | 0.965 | 0.900 | 1.031 |
| Clock path | 7.182 | 6.514 | 7.641 |
| Deserialiser | 0.653 | 0.609 | 0.659 |
| Slice supply | 11.658 | 10.607 | 12.301 |
