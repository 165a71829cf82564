# trim_dac: zero code offset and uneven steps

## What failed
The first trim DAC steered each half-current with two nfets in series on one side and two in
parallel on the other, driven straight from the bits. Code zero gave -0.47 mV at the output
instead of zero, and the steps ranged from 4.15 to 6.26 mV against a nominal 5.2 mV (tt,
standalone sweep of all 63 codes by `op`).

## Cause
The series and parallel paths leave the unit current sources at different drain voltages, so a
half-current depends on the side it is steered to. The 16-unit halves of bit 4 show it most.

## Fix
Each half now has one switch a side, driven by a NAND of the bit and the sign and its inverse.
Code zero is exactly balanced and the steps are 4.42 to 5.34 mV at tt, which the calibration
loop absorbs because trim needs monotonic codes only.
