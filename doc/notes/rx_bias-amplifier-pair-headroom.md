# rx_bias: the amplifier pair in triode at ff and 105 °C

## What failed
With a wide pair (M19, M20 at W = 48 um, L = 4 um, two fingers) and narrow loads (M28, M29 at W = 4 um, L = 20 um), the emitters at ff, 1.89 V, 105 °C sat 13.4 mV apart instead of within 0.5 mV (operating point of a scratch copy of the cell). `vref` moved by about 50 mV from that alone.

## Cause
The pair's gates sit on the emitters, which fall to 0.58 V when hot. A wide PMOS pair in weak inversion then needs only 0.24 V of gate drive, so its sources sat at 0.83 V, while the narrow NMOS loads needed 0.75 V at their current. The pair had 0.08 V across it and the first stage lost its gain.

## Fix
The pair is now W = 24 um, L = 8 um, two fingers (the same 384 um2 a device), which raises its gate drive, and the loads are W = 8 um, L = 20 um, which lowers theirs. At ff, 105 °C the pair keeps 0.27 V, and the emitters agree within 0.2 mV at every corner. The cost is on the other side: at ss, 1.71 V, -40 °C the tail's source-drain voltage falls to about 0.22 V, still about 0.05 V above what the tail needs (`bias_tail_headroom`).

The larger loads turned out to matter as much as the pair, because both run near weak inversion at 0.4 uA and a load's mismatch reaches `vref` with the pair's own gain (5.3 against 5.1 mV/mV at tt).

The figures here come from schematic runs of scratch copies of the cell while it was designed, on the branch that became 877b81f to 1ad7e0a; the scratch decks were not kept. The kept figures are the bias bench's in `doc/notes/rx_bias-bandgap-mismatch.md`.
