# rx_bias: the clock path on its own mirror branch

## What failed
The clock input buffers, the three mixers and the three converters mirror their tails from `vbn`, which put about 4 pF of gate on a line that `doc/interfaces.rst` limits to 1 pF. Every mixer's tail node swings at 1 GHz, and every CDR code step moves a unit tail from one pair to the other. Both couple through the tails' gate-drain capacitance onto `vbn`, and from there into the CTLE tails and the trim DACs.

## Fix
`rx_bias` has a sixth port, `vbnc`, after the five it had. A copy of the 50 uA PMOS mirror (M30) feeds a second reference unit (M31, 4/1 um), decoupled by a 25 x 25 um MIM capacitor and pulled to `vss` in power-down like `vbn`. `rx_lane` and the grid bench connect `clk_inbuf`, `pi_cdr` and `pi_mon` to `vbnc`, and `vbn` keeps only the CTLE's local bias, the DACs and the replicas. Benches without a clock path leave `vbnc` on its own diode.

The grid bench prints the peak-to-peak ripple of `vbn` and `vbnc` over the first 32 code steps with the clocks running (`vbn_ripple_uv`, `vbnc_ripple_uv`), and of the CTLE's second-stage tail current (`ctle_tail_ripple_pct`). In hand runs of the grid transient (schematic), `vbn` stayed within 1.7 uV at ss and 0.8 uV at ff while `vbnc` moved by 2.9 mV and 1.3 mV with the codes. The tail current still moved by 0.26 % at ss and 0.56 % at ff. That does not come through `vbn`, which held still, and we have not traced it further.
