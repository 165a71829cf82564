# Crossed corners

The sign-off corners tie slow process to hot and low supply and fast process to cold and high supply, with the passives following the process. `make crossings` runs the short benches once at the crossings that the specification's ranges also allow, from `crossings/saascan_crossings.toml`. That configuration lies outside `signoff/`, so CI does not run it, and it holds its own copy of the specification's limits for these benches. Like `signoff/saascan.toml`, it gives the CTLE its `layout` key, so every bench simulates the capacitance-only extraction of the drawn CTLE and the schematics of the other blocks.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high |
| ff_hot_low | ff | 1.71 V | 105 °C | low |
| ss_passives_low | ss | 1.71 V | 105 °C | low |
| ff_passives_high | ff | 1.89 V | −40 °C | high |

## CTLE and deserialiser
From `signoff sim crossings/saascan_crossings.toml ctle` and `... deser -j 1` at all four corners, CTLE extracted. The CTLE rows are from the drawn CTLE with the larger long-setting capacitors (`ctle-peaking-low-passives.md`). The deserialiser bench holds no CTLE.

| Corner | Peaking long | Peaking short | Output common mode | Deserialiser errors |
|---|---|---|---|---|
| ss_cold | 19.29 to 19.35 dB | 3.00 to 3.06 dB | 1.302 V | 0 of 339 bits |
| ff_hot_low | 14.98 to 15.02 dB | 1.23 to 1.27 dB | **1.230 V** | 0 of 339 bits |
| ss_passives_low | 13.16 to 13.20 dB | 1.17 to 1.21 dB | **1.232 V** | 0 of 339 bits |
| ff_passives_high | 19.62 to 19.67 dB | 2.70 to 2.76 dB | 1.306 V | 0 of 339 bits |

On the drawn CTLE before the capacitor change the long setting read 11.61 to 11.64 dB at ss_passives_low (11.22 dB on the schematic), against at least 12 dB. Its cause and the change are in `ctle-peaking-low-passives.md`.

The output common mode still sits at 1.23 V at the two corners with low resistors at 105 °C, against at least 1.26 V, as on the schematic. The CTLE servos its output to 12/13 of `vref`, and `vref` is to be redesigned together with the common mode's centring, so this was measured and not changed.

## Grid
From `signoff sim crossings/saascan_crossings.toml grid --corner C`, CTLE extracted with the larger long-setting capacitors. The ss_cold run is the first after the clock path's start and wrap holds grew (`grid_pi-bias-settling-cold.md`). Before that the interpolator half stopped at ss_cold with code 0 1.19 ps from where it started.

| Corner | Threshold, lowest / highest | Threshold step, largest / smallest | Monitor interpolator step | CDR interpolator step | Data clock duty-cycle error |
|---|---|---|---|---|---|
| ss_cold | −162.5 / +157.2 mV | 5.42 / 4.89 mV | 5.63 to 24.90 ps | 5.71 to 25.04 ps | **10.54 ps** |
| ff_hot_low | −201.7 / +194.7 mV | **6.54** / 6.04 mV | 14.00 to 19.39 ps | 13.97 to 19.41 ps | 2.34 ps |
| ss_passives_low | −188.2 / +181.7 mV | **6.14** / 5.37 mV | 13.98 to 20.06 ps | 13.94 to 20.06 ps | 4.09 ps |
| ff_passives_high | −167.7 / +161.5 mV | 5.53 / 5.01 mV | 6.80 to 19.84 ps | 6.98 to 19.83 ps | 2.91 ps |

The crossings configuration holds the monitor's rows only. The data clock's duty-cycle error is a project row of `signoff/saascan.toml` (at most 10 ps), and at ss_cold it reads 10.54 ps. At ss_cold the smallest interpolator step is 0.6 ps above its 5 ps floor, and the steps next to the quadrant codes there carry about 1.6 ps of unsettled bias (`grid_pi-bias-settling-cold.md`). The bench took 1,984 CPU s at ss_cold, 1,785 CPU s at ff_passives_high and about 1,600 CPU s at the two hot corners.

On the schematic the same corners gave a largest threshold step of 5.01, 6.68, 6.15 and 5.18 mV and a span of −152.8 / +150.2, −204.4 / +196.9, −188.5 / +181.4 and −159.9 / +155.4 mV.

The largest threshold step at ff_hot_low and ss_passives_low follows the threshold DAC and `vref`, which are to be redesigned next, so it was measured and not changed.

## Kickback
From `signoff sim crossings/saascan_crossings.toml kickback --corner C`, CTLE extracted. The bench used to stop at ss_cold and ss_passives_low when a search level fell on a slicer's own threshold, and it now steps aside from such a level (`kickback-undecided-at-threshold.md`).

| Corner | Even data slicer | Any data or edge slicer | Undecided decisions |
|---|---|---|---|
| ss_cold | 1.11 mV (roam 0, +31) | 1.38 mV (ee, roam 13, +31) | 0 |
| ss_passives_low | 1.23 mV (roam 0, +31) | 1.72 mV (eo, roam −16, +31) | 0 |

ff_hot_low and ff_passives_high were not run again on the drawn CTLE. On the schematic they gave 1.67 mV (de, roam −3, +31) and 2.61 mV (any slicer).

At ss_cold a slicer regenerates with a time constant near 60 ps, and a rising decision of `de` or `do` under about 1 mV reaches its retiming flip-flop at or after the retiming edge (`kickback-undecided-at-threshold.md`). At ss_passives_low that band is about 0.1 mV.

## Offset
From `signoff sim crossings/saascan_crossings.toml offset -j 1` (ss_cold) and `... offset --corner ff_hot_low,ss_passives_low,ff_passives_high -j 1`, two mismatch samples a corner, CTLE extracted.

| Corner | Worst residual offset | Trims run out |
|---|---|---|
| ss_cold | 11.63 mV (eo, sample 2) | eo at −31 in sample 2 |
| ff_hot_low | 3.48 mV | none |
| ss_passives_low | 2.21 mV | none |
| ff_passives_high | 7.73 mV (eo, sample 2) | eo at −31 in sample 2 |

Every residual holds the 12 mV row, but at both cold corners with high resistors and capacitors the odd edge slicer of sample 2 needs more trim than −31, and at ss_cold its residual comes within 0.4 mV of the row. On the schematic the same samples gave 1.36 and 0.89 mV there, with one trim running out at ss_cold. We have not traced what moved that slicer's offset.

## What fails at the crossings
- CTLE output common mode: 1.230 V at ff_hot_low and 1.232 V at ss_passives_low, against at least 1.26 V. It follows `vref`.
- Monitor threshold step: 6.54 mV at ff_hot_low and 6.14 mV at ss_passives_low, against at most 6 mV. It follows the threshold DAC.
- Data clock duty-cycle error: 10.54 ps at ss_cold, against the project's 10 ps. This configuration does not hold that row.

The long setting's peaking, which missed before, now holds 12 dB everywhere. The grid's interpolator half and the kickback bench, which stopped before, now run at every crossing tried and meet their rows. Each open item belongs in `signoff/pending` under a `crossings_` key, and the sign-off corners are unchanged.
