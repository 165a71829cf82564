# Slicer: clock-to-Q at the slow corner

## What failed

The StrongARM with the buffered NAND latch took 314 ps from clock to `q` at tt, 402 ps at ss and
247 ps at ff (5 mV input alternating around 1.30 V from 500 ohm and 60 fF, 8 fF on `q`), against
250 ps at ss.

## Cause

Two things added up. The comparator outputs first droop together to about 0.9 V at ss before
the PMOS pair joins in, and from there the standard-threshold cross-coupled NMOS, whose gates sit
at that 0.9 V, has little overdrive, so the outputs separated with a time constant near 30 ps and
took about 220 ps from the clock edge to reach a clean low. The latch then needed four gate
delays for a falling `q`: two buffer inverters, the reset NAND, and the set NAND.

## Fix

The latch keeps one inverter on each comparator output. Its input is high at every clock edge,
whatever the latch holds, so the comparator still sees the same load on both sides and the
hysteresis described in slicer-latch-hysteresis stays gone. The inverter output drives the
pull-down of the opposite latch node straight away, and a second inverter drives the pull-up of
its own node. Minimum-width keepers hold the state through the reset phase. `q` therefore falls
two gates after the comparator and rises three gates after it. The first inverter has a wide
PMOS and a 0.42 um NMOS, so it trips early on the falling output.

We tried driving the latch pull-up PMOS straight from the comparator output as well. That saves
a gate on the rising `q`, but the PMOS gate load then depends on what the latch holds, and the
slicer repeated its last decision at +-0.5 mV at ff.

In the comparator the cross-coupled NMOS became `nfet_01v8_lvt` (3 fingers of 1 um) and the tail
grew from 8 um to 12 um (18 um in the monitor).

## Runs

Hand testbench, schematic, clock from `clkbuf`, clock-to-Q from the comparator's clock at 50 %
to `q` at 50 %, worse of the rising and the falling `q`:

| Design | tt | ss | ff |
|---|---|---|---|
| Buffered NAND latch | 309 ps | 398 ps | 247 ps |
| One inverter, split pull-up and pull-down | 199 ps | 245 ps | 175 ps |
| The same with LVT cross-coupled NMOS and 12 um tail | 183 ps | 241 ps | 141 ps |

The hysteresis testbench alternates +-30 mV cycles with cycles of the opposite sign and a small
amplitude, so every small cycle must overturn what the latch holds. With the final design every
small cycle of +-0.5 mV decided correctly at tt, ss and ff, at 1.26 V and 1.34 V.
