# rx_bias: the clock path on its own mirror branch

## What failed
The clock input buffers, the three mixers and the three converters mirror their tails from `vbn`, which put about 4 pF of gate on a line that `doc/interfaces.rst` limits to 1 pF. Every mixer's tail node swings at 1 GHz, and every CDR code step moves a unit tail from one pair to the other. Both couple through the tails' gate-drain capacitance onto `vbn`, and from there into the CTLE tails and the trim DACs.

## Fix
`rx_bias` has a sixth port, `vbnc`, after the five it had. A copy of the 50 uA PMOS mirror (M30) feeds a second reference unit (M31, 4/1 um), decoupled by a 25 x 25 um MIM capacitor and pulled to `vss` in power-down like `vbn`. `rx_lane` and the grid bench connect `clk_inbuf`, `pi_cdr` and `pi_mon` to `vbnc`, and `vbn` keeps only the CTLE's local bias, the DACs and the replicas. Benches without a clock path leave `vbnc` on its own diode.

The grid bench prints the peak-to-peak ripple of `vbn` and `vbnc` over the first 32 code steps with the clocks running (`vbn_ripple_uv`, `vbnc_ripple_uv`), and of the CTLE's second-stage tail current (`ctle_tail_ripple_pct`). From `signoff sim signoff/saascan.toml grid --corner X` (schematic):

| Corner | `vbn` | `vbnc` | CTLE tail current |
|---|---|---|---|
| tt | 0.8 uV | 1.42 mV | 0.44 % |
| ss | 1.7 uV | 2.90 mV | 0.31 % |
| ff | 0.8 uV | 1.26 mV | 0.67 % |

The tail current still moves by a few tenths of a percent. That does not come through `vbn`, which holds still, and we have not traced it further.

To show the difference we ran the ss transient of the grid bench once more with the clock path wired back to `vbn`, over its first 40 ns (start-up and code steps 1 to 6, schematic, by hand). Over the same window from 16.3 ns:

| Clock path on | `vbn` peak to peak | CTLE tail current peak to peak |
|---|---|---|
| `vbn` | 2.78 mV | 1.10 % |
| `vbnc` | 1.7 uV | 0.31 % |
