# Kickback bench: a slicer searched at its own threshold

## What failed
At the crossed corners ss_cold and ss_passives_low the kickback bench stopped on the schematic, because one decision was still between the rails 0.8 ns after the slicer's clock. At ss_cold `do` read 0.37 V and 1.05 V in two cycles at a line level of 0.0 mV.

## Cause
The idle search starts at line levels of −6 and +6 mV and bisects, so its third level is exactly 0.0 mV. The bench has no mismatch, and with its trim at code 0 a slicer's threshold then sits within microvolts of zero. A comparator with no input is metastable, and it resolves only from whatever the bench's own asymmetries leave it, which can take longer than any fixed reading time. The bench treated such a level as a failed run, although it tells us where the threshold is.

## Fix
A decision that is still between 20 and 80 % of the supply at its reading time is now marked undecided. The search then tries the same point a quarter of its tolerance either side of that level (0.8 mV of line, about 0.1 mV at the slicer) and carries on with those decisions. An undecided point at a level that was itself such a step aside still stops the bench, because the slicer would then be slow over a band wider than the search resolves. The bench prints the number of undecided decisions as `undecided_decisions`, and its log names each one with its level.

The reading time stays at 0.8 ns. The bench measures where each slicer's threshold lies, and a later reading only removes the slicer's speed from that measurement. How soon the decision reaches `q` is a timing question, answered below.

## Results
`signoff sim crossings/saascan_crossings.toml kickback --corner C`, CTLE extracted (with the larger long-setting capacitors), the rest schematic:

| Corner | de | do | ee | eo | Worst, any slicer | Undecided | Transients |
|---|---|---|---|---|---|---|---|
| ss_cold | 1.11 mV (roam 0, +31) | 0.80 mV (roam −9, −32) | 1.38 mV (roam 13, +31) | 1.38 mV (roam −16, +31) | 1.38 mV | 0 | 86 |
| ss_passives_low | 1.23 mV (roam 0, +31) | 0.25 mV (roam 0, +31) | 1.23 mV (roam 13, +31) | 1.72 mV (roam −16, +31) | 1.72 mV | 0 | 87 |

Both corners now give every shift, all under 3 mV. On the drawn CTLE no decision came back undecided, because the slicers' idle thresholds no longer sit at 0.0 mV of line (−0.16 mV and +0.25 mV at the slicer).

## What the retiming flip-flops see
The lane retimes `de` at the falling edge of `clk_d`, 0.5 ns after the slicer's own clock, and `do` 0.5 ns after its clock too. We drove the bench deck by hand with a line that changes sign every cycle, so that `de` must overturn its latch every cycle, and read the time at which `q` crosses half the supply after the clock source's edge. The input is the CTLE output at the slicer's clock edge. The ss_cold run used the netlists of the first ss_cold grid run, from before the CTLE's capacitor change, which leaves the slicer as it is.

| Input at the slicer | ss_cold, q falls / rises | q at the retiming edge | ss_passives_low, q falls / rises | q at the retiming edge |
|---|---|---|---|---|
| 10 mV | 335 / 385 ps | settled | 355 / 405 ps | settled |
| 2.4 to 2.6 mV | 385 / 435 ps | settled (1.58 V rising) | 385 / 435 ps | settled |
| 0.5 to 0.7 mV | 465 / 515 ps | 0.70 V when rising | 415 / 465 ps | settled (1.41 V rising) |
| 0.17 to 0.21 mV | 535 / 595 ps | still the previous bit | | |

At ss_cold the slicer regenerates with a time constant near 60 ps, against about 20 ps at ss_passives_low. A rising decision of `de` or `do` under about 1 mV therefore reaches `q` at or after its retiming edge at ss_cold, where the flip-flop sees a level between the rails or the previous bit, before its own setup time is counted. At ss_passives_low the same holds only under about 0.1 mV. The edge slicers are retimed 0.75 ns after their clock and have about 250 ps more. The model's metastability band is an assumed 0.1 mV half-width, which the ss_cold figure exceeds by about ten times.

## Effect on the model's error-rate estimate
The model takes the band as a coin toss for any decision within 0.1 mV of
the threshold. No characterisation at ss_cold exists, so the model runner
was run with the ss parameters of the `lane` bench (`signoff sim
signoff/saascan.toml lane --corner ss`, CTLE extracted) twice, once as
characterised and once with `slicer_meta_mv` set to 1.0 mV, on the jitter
scenario at 1 MHz with the bench's noise (1.5 mV) and random jitter (2 ps),
fixed seed, 450,304 bits each:

| Band | 0.3 UIpp estimate | Smallest margin | 0.4 UIpp estimate | Smallest margin |
|---|---|---|---|---|
| 0.1 mV | 4.3e-203 | 63.1 mV | 2.8e-96 | 48.5 mV |
| 1.0 mV | 4.3e-203 | 63.1 mV | 1.9e-79 | 44.2 mV |

A band ten times wider leaves the estimate at the specification's 0.3 UIpp
unchanged and far under 1e-12 at 0.4 UIpp. The band matters only where the
eye is nearly shut, and then the eye's own errors dominate. This is a
sensitivity of the model at ss parameters, not a figure at ss_cold.
