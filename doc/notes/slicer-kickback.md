# Slicer: kickback from the monitor

## What failed

A hand testbench with the data slicer and the monitor on ideal 300 ohm, 60 fF sources put the
shift of the data slicer's threshold at 2.95 mV at tt when the monitor fired 25 ps earlier, with
the monitor's threshold at +-150 mV. That leaves no margin on the 3 mV budget, and the source
did not behave like the CTLE that drives the slicers in the lane.

## Cause and measurement

The monitor at an extreme threshold regenerates hard to one side while the even data slicer is
still resolving, and the difference in the gate-drain charge of its input pair lands on the
CTLE outputs at the data slicer's sampling instant. We now measure it with the `kickback`
bench, whose arrangement is described in slicer-design. Its first runs met three effects that
a single-shot testbench misses:

- The first firing after the monitor has been idle moves the data threshold less than the
  following ones. At tt, code -32 and roam 0, the threshold sat between 1 and 2 mV of line
  level on the first firing and between 2 and 3 mV from the second firing on (the slicer
  sees about half the line level). In the lane the monitor fires at one roam for a whole
  scan point, so the bench fires each roam twice and reads the second.
- With the transient's step limited to 40 ps, the data slicer at ff decided a 13 mV input
  wrongly when the monitor had fired 250 ps earlier, and at tt its decisions mixed over a few
  tenths of a mV. The regeneration at ff lasts about 40 ps, so two steps covered it. At 20 ps
  and at 10 ps the ff decisions agree and follow the input, so the bench limits the step to
  20 ps. Where decisions still mix, the bench brackets the mixed range and reports its edge
  farther from the idle threshold.
- The odd data and edge slicers are trimmed to +31. Near their own threshold they regenerate
  slowly and kick the even slicer by an amount that changes with the level, which no search
  can follow.

## Results

`kickback` bench, schematic, hand runs through `$SIGNOFF_NETLIST` with the cells of this
change:

| Corner | Shift | Worst roam | Worst threshold code | Run time |
|---|---|---|---|---|
| tt | 1.33 mV (1.14 to 1.52) | 0 | +31 | 360 s |
| ss | 1.44 mV (1.23 to 1.64) | -3 | +31 | 334 s |
| ff | 2.19 mV (2.07 to 2.30) | 0 | +31 | 553 s |

The shift is the centre of the final bracket, and the bracket is given beside it. Every corner
meets the 3 mV row. The kick is largest at ff, where the edges are fastest. The run time is
over the 200 s we aimed for: the 20 ps step costs about 1.7 CPU seconds a simulated ns, and
each of the 8 coarse roams takes two cycles in every transient until it leaves the search.
