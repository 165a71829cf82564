# Slicer noise bench: the input stage's noise at the wrong bias

## What failed

The first S-curve read no width at all: every level decided 0 or 1 at random. The `.noise` run
had given 128 nV/√Hz at the input, and the series sources carried 20 mV rms a leg.

## Cause

The drains of the input pair were held at the level they had when the comparator outputs had
parted by a tenth of the supply. By then `x` and `y` have already fallen to about 17 mV at tt,
so the pair was deep in triode with almost no transconductance, and its noise referred to the
input was huge. The noise that sets the decision enters earlier, while the drains fall from the
supply and the pair integrates its current onto them.

A second error sat in ngspice's own input-referred density: it fell from 290 nV/√Hz at 100 MHz
to 17 nV/√Hz at 25 GHz, because with the drains held the input feeds through the gate-drain
capacitance into the measured current, and the transfer rises with frequency.

## Fix

The drains are held at the middle of their fall, read from the bench's noise-free transient
(0.95 V at tt), and the differential drain current noise is referred to the input by the
transconductance at the sweep's lowest frequency, 10 MHz. The density is then 4.5 nV/√Hz at tt
and flat to ±15 % over 1 to 20 GHz.
