# rx_bias: one-sided output divider

## What failed
Tuned for the least temperature drift, the new bandgap settles at 1.204 to 1.213 V over the corners and ends. The CTLE's servo adds its own offset to 13/12 of `vref`, so the common mode came out near 1.325 V at tt, 25 mV above 1.30 V. We first took `vref` from a divider (RA, RB, about 1 uA) across the unit branch only. `vref` fell to 1.08 V at tt and the operating point at -40 °C found a state at 0.64 V (scratch operating points).

## Cause
The amplifier senses at the emitters, so it holds the emitter currents in the ratio that gives VT ln 48 across R2. A divider on the unit branch alone draws about a fifth of that branch's current before it reaches R3 and Q1, so the two emitter currents are no longer equal and both the PTAT current and the voltage across R3 change. The bandgap's level and its temperature drift then both move, and the start-up no longer finds a single state.

## Fix
A copy of the divider's load (RC, the same xhigh-poly width and the total length of RA and RB) hangs from `nb`, the top of the PTAT branch. Both branches lose the same current above their resistors, so the emitter currents stay equal, the PTAT current is VT ln 48 / R2 as before, and `vref` is the bandgap scaled by RB / (RA + RB). RA is 1.2 % of the divider, which brings the CTLE's common mode to about 1.308 V at tt. A mismatch of RC against RA and RB acts like a mirror error of about 0.05 %, worth 0.3 mV.

The figures here come from schematic runs of scratch copies of the cell while it was designed, on the branch that became 877b81f to 1ad7e0a; the scratch decks were not kept. The kept figures are the bias bench's in `doc/notes/rx_bias-bandgap-mismatch.md`.
