# offset: a broken operating point at ff that gmin stepping called complete

## What failed

In the first sign-off run on the drawn CTLE (in the working tree, before the clean-clone run) `offset_residual` read 20.997 mV at ff mismatch sample 5 against at most 12 mV. The other 29 samples stayed at 3.24 mV or less. The extraction has 241 devices where the schematic had 77, so every mismatch draw after the CTLE's falls on another device, and the samples are new draws.

| Slicer | Trim found in cal mode | Residual on the ramp |
|---|---|---|
| de | -24 | -17.2 mV |
| do | -10 | -13.8 mV |
| ee | +31 (search ran out) | +21.0 mV |
| eo | +31 (search ran out) | +20.3 mV |
| mon | +8 | +9.8 mV |

## Cause

The trim search starts its transient from an operating point. At this sample ngspice's first guess failed, and its dynamic gmin stepping reported completion on a point that no circuit can hold. Inside the bandgap `nb` sat at -1100 V and `nr` at 12.6 V, `vref` read 1.78 V and the CTLE output common mode 1.62 V. The trims were searched at that common mode. The ramp that reads the residuals starts a new transient, whose operating point came out sound (common mode 1.25 V), so every trim was off by what the common mode had done to its slicer.

The runner accepts a gmin or source stepping that ends with "completed", because the xhigh-poly resistors' body term overflows on many first guesses and the stepping usually recovers. Nothing checked where it ended.

## Fix

- The offset and kickback decks set `.option gminsteps=0`, so a failed first guess goes to source stepping, which raises the sources as a power-up does. On this sample it lands on `vref` 1.145 V and a common mode of 1.249 V. Nodesets on the bandgap were tried first. One set of starting values led to the sound point, and the same set with 10 mV less on one PMOS gate led back to -1100 V, so they were dropped.
- Each transient of the offset bench now checks `xfe.xbias.nb`, `xfe.xbias.nr` and `vref` against the rails at its first point, and the bench fails when one lies outside (`check_rails`, with pytest cases in `tests/test_spice_session.py`).

Rerun of the same sample with the same netlist and header (`scripts/offset.py` by hand): residual 1.29 mV, trims -6, 1, 7, 12 and 0, no search ran out, and the narrow ramp was enough.
