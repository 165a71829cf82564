# offset: the monitor's trim runs out in one sample

## What we see
With the new bandgap the offset bench no longer runs out of trim because of `vref`. In mismatch sample 10 the monitor's search still ends at -31 at every corner, while every other slicer and sample stays within -26 to +17 (`signoff sim signoff/saascan.toml offset --corner ff,tt,ss`, CTLE extracted):

| Corner | Monitor trim, sample 10 | Residual, sample 10 | Worst residual, all samples |
|---|---|---|---|
| tt | -31 | -2.31 mV | 4.11 mV |
| ss | -31 | -10.19 mV | 10.19 mV |
| ff | -31 | -0.35 mV | 2.09 mV |

In those decks `vref` is 1.205 V (tt) and 1.197 V (ss), and the CTLE's own offset is under 0.3 mV, so the bias is not the cause. The monitor's trim codes spread by 14 to 15 codes (1 sigma) against 8 to 12 for the data and edge slicers, because its comparator carries the threshold pair, a full copy of the input pair, beside the input pair.

## Attempts
None on the monitor yet. At ff sample 7 the first run stopped on an operating point (a CTLE resistor's body expression overflowed, source stepping failed, and ngspice's transient operating point then completed). The session now accepts the overflow when that fallback completes, as it did for gmin and source stepping, and the ff run completes all ten samples.

## Status
Open. The monitor needs a wider trim range or a smaller offset (a longer threshold pair, or the threshold pair's own trim).
