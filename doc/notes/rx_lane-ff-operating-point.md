# rx_lane: operating point at ff

## What failed

`signoff sim signoff/saascan.toml lane --corner ff` stopped in its third
calibration run with `Error: 1.30738e+233, 2 out of range for ^` in
`b.xlane.xbias.xr4.brbody`. Every calibration run solves a new operating
point. Direct Newton did not converge, and one trial of dynamic gmin
stepping drove a node of `rx_bias` far enough that the squared body term of
its xhigh-poly resistor overflowed.

## Cause

ngspice printed the error, dropped dynamic gmin stepping, failed true gmin
stepping as well, and then found the operating point by source stepping, so
the transient itself started from a solved point. The session treated the
error line as the end of the run. The operating point of the bias cell is
unique at ff (the same message is known from the grid bench), so the
solution that source stepping finds is the one we want.

## Fix

The lane session and the front-end run pass exactly this message. Any other
error line still voids the run, and an operating point that no method finds
still ends the transient with its own failure, which the session reports.
