# Slicer: LVT input devices and finger count

## What failed

The first StrongARM used `nfet_01v8_lvt` with W = 4 um and nf = 4. Every transient stopped in
model checking ("u0 at current temperature is not positive", "Pclm is not positive").

## Cause

An operating-point sweep of a single device at L = 0.15 um showed that several W and nf
combinations of the LVT model land in bins with invalid parameters: nf = 4 fails at W of
0.42, 0.55, 4 and 5 um at tt, and at ff nf = 2 fails at 0.42 and 4 um. Some that do simulate
carry far less current per width than nf = 1 does, so they cannot be trusted either. With
nf = 1 every width from 0.42 to 7 um simulates at tt, ss and ff.

## Fix

Every LVT device is drawn with nf = 1, W = 1 um and the wanted number of fingers in `mult`.
The input pair has mult = 8, the trim pair mult = 2 (the 1/4 ratio that turns the trim DAC's
5.2 mV a code into 1.3 mV at the input) and the monitor's threshold pair mult = 8.
Because `mult` also enters the kit's mismatch term, the mismatch of a pair
scales with its whole area as expected.
