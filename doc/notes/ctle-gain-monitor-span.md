# CTLE gain against the monitor's threshold span

The monitor can only map what its threshold reaches, so on the long channel the eye's inner edges at the sampling instant must sit inside the measured threshold span with two codes (about 10 mV) to spare at every corner. The grid bench measured the span at −165/+160 mV (tt) and −160/+155 mV (ss), and wider at ff, so the inner edges must stay within about ±140 mV. The eye must still be at least 50 mV high, 43 mV open across ±55 ps and, as a design target, 80 mV by 0.5 UI at ss.

## What failed

With the first CTLE the long-channel eye at the CTLE output was 311 mV at tt, 397 mV at ss and 213 mV at ff in the last full sign-off lane runs. At ss the inner edges sat near ±200 mV, beyond both ends of the span, so a scan would never have found them and would have read the DAC span as the eye height. Most of the spread between corners is the degeneration zero moving with the resistor and capacitor corners (high at ss, low at ff), so the peaking and the gain at 1 GHz both rise at ss.

## Fix

Two 3.2 kΩ `res_high_po` units in parallel (`RD1`, 1.6 kΩ) are placed across stage 1's outputs. With the 800 Ω loads this halves stage 1's gain at every corner and carries no common-mode current, so the servoed common mode and the replica are untouched. It also raises stage 1's output pole, so the peaking rises a little instead of falling. The corners keep their spread, which the span can absorb once the ss eye is halved. We tried one unit (3.2 kΩ) first in the AC bench alone. It took only 2.8 dB off the 1 GHz gain at ss, which would have left the ss inner edges near ±145 mV, too close to the span.

## Results

The eye figures come from `scripts/front_eye.py` on the schematic, a front-end-only run: the long channel with both aggressors, pads, termination, bias, CTLE and five loaded slicers with their clocks running, 110 bits of PRBS7 of which 84 are folded after settling. Inner edges are the lowest one and the highest zero at the eye centre. The AC figures come from `signoff sim signoff/saascan.toml ctle --corner X` on the schematic.

| Corner | Eye height | Width | Height across ±55 ps | Inner edges | Peaking long | Peaking short | Output common mode |
|---|---|---|---|---|---|---|---|
| tt | 159.6 mV | 0.89 UI | 153.5 mV | +79.0 / −77.5 mV | 16.38 to 16.42 dB | 1.59 to 1.62 dB | 1.317 V |
| ss | 207.0 mV | 0.84 UI | 197.5 mV | +103.3 / −101.8 mV | 17.87 to 17.92 dB | 2.68 to 2.72 dB | 1.294 V |
| ff | 114.0 mV | 0.89 UI | 109.2 mV | +55.8 / −55.4 mV | 13.38 to 13.41 dB | 0.78 to 0.81 dB | 1.309 V |

The same run at ss before the change gave 407.5 mV with inner edges at +204.7/−202.2 mV, which matches the lane's 397 mV. The farthest the inner edges reach anywhere across the UI is within 1.5 mV of the centre figures at every corner, so the scan's roam does not need more span than the centre does. The short setting's DC gain drops by the same 5.4 dB, which the short channel's larger eye affords; the `lane_short` run has not been repeated with the new CTLE.
