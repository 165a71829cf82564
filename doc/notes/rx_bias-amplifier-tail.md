# rx_bias: amplifier tail taken from the core's own current

## What failed
The first cut of the emitter-sensing bandgap took its amplifier tail from the PTAT current: a copy of the branch sources fed an NMOS mirror, which fed the tail's PMOS diode at a fifth of the branch current. Operating points were right at every corner, but the first supply ramp in the bias bench (tt, 1.8 V, 27 °C, scratch copy of the cell) settled with `vref` at 0.658 V.

## Cause
The start-up device M22 watches `vref` and releases M23 at about 0.6 V. At that point the branch sources carried 40 nA, so the tail carried a few nA, and the amplifier had no current to turn the second stage on. With M33 off, `pg2` stayed high and the core stayed starved, although the emitters sat 100 mV apart in the direction that asks for more current.

## Fix
The tail's diode M34 now takes about 1 uA from `vbn` through M35 (W = 0.5 um, L = 8 um), so the amplifier runs as soon as the constant-gm core does. With both inputs at zero the pair is balanced, M33 sinks its share and pulls `pg2` down, so the zero-current state is no longer stable either. The tail current no longer tracks the branch current exactly, so M33's current density can differ from the loads'. The first stage's gain keeps the resulting offset to 0.2 mV or less at the corners, and it is part of the nominal `vref` that the divider centres.

The figures here come from schematic runs of scratch copies of the cell while it was designed, on the branch that became 877b81f to 1ad7e0a; the scratch decks were not kept. The kept figures are the bias bench's in `doc/notes/rx_bias-bandgap-mismatch.md`.
