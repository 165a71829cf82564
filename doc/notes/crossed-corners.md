# Crossed corners

The sign-off corners tie slow process to hot and low supply and fast process to cold and high supply, with the passives following the process. `make crossings` runs the short benches once at the crossings that the specification's ranges also allow, from `crossings/saascan_crossings.toml`. That configuration lies outside `signoff/`, so CI does not run it, and it holds its own copy of the specification's limits for these benches.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high |
| ff_hot_low | ff | 1.71 V | 105 °C | low |
| ss_passives_low | ss | 1.71 V | 105 °C | low |
| ff_passives_high | ff | 1.89 V | −40 °C | high |

## Results

These runs are on the schematic with the CTLE's stage-1 shunt. `ctle` and `deser` came from `signoff sim crossings/saascan_crossings.toml ctle deser -j 1` at all four corners, and `offset` (two mismatch samples a corner) from `signoff sim crossings/saascan_crossings.toml offset --corner C -j 1`.

| Corner | Peaking long | Peaking short | Output common mode | Deserialiser errors | Worst residual offset |
|---|---|---|---|---|---|
| ss_cold | 18.22 to 18.27 dB | 2.48 to 2.52 dB | 1.299 V | 0 of 339 bits | 1.1 mV |
| ff_hot_low | 12.71 to 12.74 dB | 0.89 to 0.92 dB | **1.230 V** | 0 of 339 bits | 2.0 mV |
| ss_passives_low | **11.22 to 11.25 dB** | 0.98 to 1.01 dB | **1.232 V** | 0 of 339 bits | 3.4 mV |
| ff_passives_high | 18.41 to 18.46 dB | 2.15 to 2.20 dB | 1.308 V | 0 of 339 bits | not run |

Three figures fail, all in the CTLE:

- The long setting's peaking falls to 11.2 dB at ss with low resistors and capacitors, against at least 12 dB. The likely cause is that the degeneration zero follows the passives, which move it up, while the slow transistors bring the output poles down. It has not been analysed further.
- The output common mode sits at 1.23 V at ff_hot_low and ss_passives_low, against 1.26 V. Both corners put low resistors at 105 °C and 1.71 V, and the CTLE's supply current rises to 4.1 to 4.2 mA (2.75 mA at tt). Probably the larger load drop is more than the servoed bleed can take back, but this has not been checked.

The trim DAC's output common mode also moves further than at the sign-off corners (1.20 V at ff_passives_high, 1.33 V at ss_passives_low), which the offset rows absorb through the trims.

## Offset and kickback with the trim DAC's shared sign pair

`offset` (two mismatch samples a corner, `signoff sim crossings/saascan_crossings.toml offset --corner C`) and `kickback` (`signoff sim crossings/saascan_crossings.toml kickback --corner C`) were run again at all four crossings after the trim DAC changed (`trim_dac-shared-sign-pair.md`), on the schematic:

| Corner | Worst residual offset | Trims run out | Kickback, worst shift |
|---|---|---|---|
| ss_cold | 1.36 mV | one slicer in one sample | **stopped** |
| ff_hot_low | 2.64 mV | none | 1.67 mV (de, roam −3, threshold +31) |
| ss_passives_low | 2.72 mV | none | **stopped** |
| ff_passives_high | 0.89 mV | none | 2.36 mV on de (roam 0, threshold +31); 2.61 mV on any slicer |

The offset rows hold at every crossing. The kickback bench stops at ss_cold and at ss_passives_low: while it searches the line level at which a target slicer turns over, one of its decisions was still between the rails 0.8 ns after the slicer's clock (`do` at ss_cold read 0.37 and 1.05 V in two cycles, at a line level of 0.0 mV, where the slicer has no offset in this bench). A comparator whose input sits that close to its threshold regenerates for longer, and at slow process with 1.71 V it needs more than 0.8 ns. The bench treats an undecided output as a failed run, so no shift was measured there. Whether the lane's retiming flip-flops then see a level between the rails has not been checked at these corners (`crossings_kickback_unsettled` in `signoff/pending`).

## Grid

`grid` ran at all four crossings (`signoff sim crossings/saascan_crossings.toml grid --corner C`, schematic) with the threshold steps located through the front end:

| Corner | Threshold, lowest / highest | Threshold step, largest / smallest | Monitor interpolator step |
|---|---|---|---|
| ss_cold | −152.8 / +150.2 mV* | 5.01 / 4.42 mV* | **stopped** |
| ff_hot_low | −204.4 / +196.9 mV | **6.68** / 5.94 mV | 14.0 to 19.4 ps |
| ss_passives_low | −188.5 / +181.4 mV | **6.15** / 5.30 mV | 14.0 to 20.1 ps |
| ff_passives_high | −159.9 / +155.4 mV | 5.18 / 4.86 mV | 6.8 to 19.8 ps |

\* At ss_cold the interpolator half stopped: clk_m at code 0 came back 1.19 ps away from where it started after the 64-code sweep, against the bench's 1 ps settling tolerance, so the clock path was still drifting there. The bench then reports no figure at all; the threshold figures of that row are read from the threshold half's own `grid_threshold.csv` of the same run, where every code was located. Code +31 sits only 0.2 mV above the 150 mV floor there.

The largest threshold step misses 6 mV at both corners with low resistors and capacitors at 105 °C. There the span grows to about ±190 to ±200 mV, 25 to 30 % over the sign-off corners, and the step with it. The span follows the threshold pair's weight against the input pair at the CTLE output, which the low passives and the heat move together; this has not been analysed further.

## What failed at the crossings
- CTLE: long peaking 11.22 dB at ss_passives_low (at least 12 dB); output common mode 1.230 V at ff_hot_low and 1.232 V at ss_passives_low (at least 1.26 V).
- Monitor threshold step: 6.68 mV at ff_hot_low and 6.15 mV at ss_passives_low (at most 6 mV).
- The kickback bench stops at ss_cold and ss_passives_low (a slicer undecided 0.8 ns after its clock at its threshold), and the grid bench's interpolator half at ss_cold (clk_m drifts 1.19 ps over the sweep).
- Offset, the deserialiser and the kickback shift where measured (1.67 and 2.61 mV at the fast crossings) hold.

Each is listed in `signoff/pending` under a `crossings_` key; the locked corners are unchanged.
