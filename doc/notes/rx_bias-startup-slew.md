# rx_bias: the bandgap starts in microseconds, not in hundreds of nanoseconds

## What we see
After a 2 us supply ramp `vref` reaches 1 % of its final value 7.0 us after the ramp at tt (1.8 V, 27 °C) and 16.2 us after it at ss, 1.71 V, -40 °C. After `pd` is released it takes 2.8 us and 4.0 us. The old core was within 1 % before the ramp ended and 0.5 us after a release (bias bench on scratch copies of both cells, `startup_us` and `release_us`). Nothing overshoots: the release peak equals the settled value at every point run.

## Cause
During the ramp M23 pulls `pg2` down until `vref` passes about 0.6 V, and M22 then releases it. The amplifier's output `oa` is still near `vss` at that moment, because M33 is off while the start-up holds the sources on. From there the first stage has to charge M33's gate (1,600 um2, about 13 pF) with its tail current of 0.4 to 0.9 uA, about 0.05 V/us, and `vref` waits near 0.69 V until `oa` reaches M33's threshold.

M33's large gate is also the loop's dominant pole. With M33 at W = 4 um, L = 10 um (a quarter of the area) a 2 mV offset step on the pair overshot by 13 to 32 % over the corners, against 0 to 0.7 % now (scratch transients), so the area stays.

## Status
Not fixed. The sequencer's default settle time (SETTLE = 13 units of 1,024 clk_word cycles, about 106 us) covers 16 us with room, and every bench starts from an operating point. A start-up device that pre-charges `oa` to about the loads' gate voltage would remove most of the wait.

The figures here come from schematic runs of scratch copies of the cell while it was designed, on the branch that became 877b81f to 1ad7e0a; the scratch decks were not kept. The kept figures are the bias bench's in `doc/notes/rx_bias-bandgap-mismatch.md`.
