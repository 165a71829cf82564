# rx_lane: subcircuit port limit

The first lane deck ran with every node inside `xlane` at 0 V. `rx_bias`
showed no current, the CTLE no common mode and the clocks no swing, while the
same cells worked on their own benches.

The cause is ngspice, not a cell. Once a deck holds any `.param` (the model
header always does), ngspice silently leaves every subcircuit port past the
hundredth unconnected. The lane then had 105 ports, so `vdd` and `vss`, the
last two, were floating inside it. A two-resistor divider in a subcircuit with
101 ports and one `.param vdd=1.8` line reproduces it. With 100 ports it
reads the right voltage.

The lane now has 95 ports. The CTLE outputs and the edge word `e[7:0]`, which
no lane bench reads, are no longer ports and are probed inside the lane
(`v(xlane.ctlep)`, `v(xlane.e[7])`). Any level above a cell must keep under
100 ports for the same reason.
