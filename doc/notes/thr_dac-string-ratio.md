# thr_dac: string span drifting with temperature

## What failed
The first threshold DAC used 0.5 um segments (high-po, 0.35 um wide) for the string and six long
resistors of the same width, 115 kOhm each, below the regulated foot. The DAC step came out at
5.094 mV at tt, 4.988 mV at ss and 5.201 mV at ff, a spread of about +-2.1 % before any error of
`vref`. The run was the standalone DAC sweep (64 codes by `op`, aux-pair gates as load, ideal
`vref` of 1.20 V, 50 uA into the reference diode for `vbn`).

## Cause
The kit's high-po model splits each resistor into a head, with no temperature coefficient, and a
body with tc1 = 0.514e-3 /K. A 0.5 um segment is about half head, while a long resistor is almost
all body, so their ratio moves by about 2 % between 105 C and -40 C. The step is vref times that
ratio.

## Fix
Every resistor in the string and below it is now the same 0.5 um unit: 63 segments, 8 offset
units below tap 0 and 472 units from the foot to ground. The ratio is a count of identical units,
and the same sweep gives 5.091, 5.098 and 5.087 mV (tt, ss, ff).
