# Slicer noise bench: trrandom stopped the transient at a clock edge

## What failed

The first deck put `trrandom(2 10p 0 ...)` sources in series with the slicer's inputs. Its
transient stopped at 0.2 ns, the first clock edge, with "Timestep too small; time = 2e-10,
timestep = 1.25e-23", and with the clock moved to 0.205 ns it stopped at the next edge on the
10 ps grid (0.45 ns).

## Cause

`trrandom` sets a breakpoint at every new value. Where one fell on a clock source's breakpoint
within rounding, ngspice took a step of about 1e-23 s and gave up. A delay on the `trrandom`
source did not move its breakpoints off the grid.

## Fix

Every clock and input edge of the bench sits off the grid of the noise samples. The noise is now
a seeded piecewise-linear source instead, with samples only in a 400 ps window around each clock
edge and zero elsewhere. That also makes the noise continuous between samples and costs less:
with samples 10 ps apart a run took 0.36 CPU s a simulated ns at tt, against 0.70 s for
`trrandom` running through every cycle and 0.23 s without noise. The samples are now 5 ps
apart (see slicer-noise-sample-spacing).
