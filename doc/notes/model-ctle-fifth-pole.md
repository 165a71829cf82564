# Model: a fifth CTLE pole for the drawn block

## What failed

The first `lane` run at ss on the extracted CTLE (`signoff sim signoff/saascan.toml lane --corner ss`) stopped in the characterisation: the pole-zero fit of the long setting missed the AC response by 0.21 dB rms against the 0.2 dB the characterisation accepts. On the schematic the same fit of two zeros and four poles had stayed well inside it.

## Cause

The drawn block's wiring capacitance splits the output and source poles apart and adds one far out. With four poles the fit put three of them on one frequency (1.88 GHz) and left up to 0.47 dB of error below 10 GHz and 1.09 dB near 20 GHz.

## Fix

The fit now has two zeros and five poles. On the same ss response it comes to 0.020 dB rms in the long setting (0.038 dB at most below 10 GHz) with poles at 1.05, 1.05, 1.44, 3.58 and 23.5 GHz, and to 0.016 dB rms in the short setting. A third zero with six poles gained nothing (0.019 dB rms). The 0.2 dB limit is unchanged. The model already takes any number of poles.
