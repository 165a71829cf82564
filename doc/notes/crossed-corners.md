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

The `grid` and `kickback` benches were not run at these corners, and `offset` was not run at ff_passives_high. Together they take well over an hour of one thread a corner, more than this run had, so their rows stay untested at the crossings. No search ended at full scale in the offset runs that were made.
