# rx_term: termination read 200 ohm

The first termination used `res_high_po_5p73` with `mult=4` and measured
199.6 ohm per side at tt instead of 50 ohm.

The fixed-width symbols call a wrapper subcircuit that instantiates the
scalable `sky130_fd_pr__res_high_po`. Inside our own subcircuit, ngspice drops
the `m` multiplier across those two levels of nesting, so only one of the four
resistors is simulated. The same device at the top level of a deck gives
49.9 ohm, which hides the problem in a quick check.

We draw every resistor with the scalable symbols (`res_high_po.sym`,
`res_xhigh_po.sym`) and a W value. The operating-point run now gives 49.9 ohm
at tt. MIM capacitors and FETs keep their multipliers inside a subcircuit
(checked the same way).
