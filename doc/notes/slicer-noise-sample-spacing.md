# Slicer noise bench: noise samples 10 ps apart read the rms low

## What failed

With the seeded noise samples 10 ps apart the bench read 0.531 mV rms at tt. Two runs by hand
with the tt header and the schematic netlist, 559 decisions each and otherwise the bench as
committed, read 0.477 mV with samples 10 ps apart and 0.562 mV with samples 5 ps apart.

## Cause

Straight lines between independent samples T apart have a density that falls as sinc⁴(fT):
with T = 10 ps it is 6 % low at 10 GHz and 23 % low at 20 GHz. The comparator's window passes
noise to 14 to 17 GHz, so part of the input stage's noise never reached it.

## Fix

The samples are 5 ps apart, which leaves the density 2 % low at 10 GHz and 6 % low at 20 GHz.
The window starts 2.5 ps off the clock edges' grid, so no sample shares a breakpoint with an
edge (see slicer-noise-trrandom-breakpoints). A corner now takes 160 to 190 CPU s against 130 to 145 s.
