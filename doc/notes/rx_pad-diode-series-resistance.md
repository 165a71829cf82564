# rx_pad: the p+/nwell ESD diode stalled every transient

A step through the board capacitor into `rx_pad` and `rx_term` stopped at
about 0.3 ns with "timestep too small" on `vdd#branch`. Removing the diode
from the pad to `vdd` cleared it; the diode to `vss` was innocent, and the
`_lvt`, `_hvt` and `_11v0` variants failed the same way.

Cause: the kit's `diode_pd2nw_05v5` family sets an internal series
resistance of 600e-12 ohm, which gives the matrix a near-short branch.

Fix: the pad-to-`vdd` clamp is now the drain junction of an off pfet (gate,
source and body at `vdd`), W = 140 um in 28 fingers, about the same 62 fF at
0 V. The same deck then runs 5 ns in 0.5 s at tt.
