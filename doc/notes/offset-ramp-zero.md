# Offset bench: zero of the residual ramp

## What failed

The residual was taken from the CTLE output's fitted line where the fitted line input crossed
zero. On a tt hand run that zero read 2.95 mV, while the CTLE output with the line held at zero
read 2.33 mV at the operating point and 2.19 mV with the slicers clocking. Every residual was
shifted by the difference.

## Cause

In the long setting the CTLE peaks by 13 dB, so on a slow ramp its output leads the input.
That lead is the gain times the ramp's slope times the low-frequency zero's time constant,
about 0.7 mV on the 2 mV/ns line ramp.

## Fix

The line is now held at zero differential for the first 3 ns of the residual run, and the zero
is the CTLE output averaged over 1 ns to 3 ns (whole clock periods, so the kicks average out).
A synthetic ramp with a 1 ns lead in `tests/test_offset_measure.py` gives the right residual
with this zero and fails with the old one. With the zero taken this way the CTLE output over
the ramp stays within 0.2 mV of the line fitted through it once 1 ns has passed after the
ramp's start (tt hand run).
