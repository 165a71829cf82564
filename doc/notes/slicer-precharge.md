# Slicer: drain nodes not precharged

## What failed

At a fixed input a few mV from its threshold, the monitor decided 1, 0, 1, 0 on successive
cycles instead of settling on one answer. A hand testbench at ss with the monitor's threshold
at +150 mV (`thrp - thrn`) and a constant input 8 mV and 12 mV above it showed the alternation
on every cycle.

## Cause

The 1 um drain reset PMOS could not restore the monitor's `x` and `y` within the reset phase at
ss. Each drain carries 18 LVT fingers (input, threshold and trim pairs), and at the clock edge
the drains were still 126 mV below `vdd` and 15 mV apart, the lower one being the side that
had discharged in the last decision. That head start favoured the opposite decision next time.

## Fix

The drain resets (M9, M10) are now 3 um in both comparators. With the old design otherwise
unchanged the same testbench gives `x` and `y` at `vdd` and 0.2 mV apart at the edge, and the
decisions are steady on both sides of the threshold. The outputs were already equal at the
edge (0.1 mV).

Note that the same testbench puts the monitor's threshold about 13 mV above `thrp - thrn`,
because the input pair draws its kickback through the 500 ohm source while the threshold pair
sits on ideal sources. In the lane both are driven through real impedances, and the `grid`
bench measures the threshold there.
