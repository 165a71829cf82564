| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE peaking at 1 GHz over DC, long setting (transistors) | at least 12 | 14.098 | dB | ff | 14.098 | 17.541 | met on the schematic |
| Worst residual offset after trim (transistors, mismatch) | at most 12 | 3.24 | mV | tt sample 1 | 1.1 | 3.24 | met on the schematic |
| CTLE output common mode, long setting (schematic) | at least 1.26, at most 1.34 | 1.275 | V | ss | 1.275 | 1.316 | met on the schematic |
| Eye height at the CTLE output, long channel (transistors) | at least 50 | 48.5 | mV | tt | 48.5 | 202.8 | not met on the schematic |
| Receive energy (transistors) | at most 24 | 11.67 | pJ/bit | tt | 11.67 | 11.67 | met on the schematic |
| Sinusoidal jitter at 1 MHz tolerated at 1e-12 (model estimate) | at least 0.3 | 0.7 | UIpp | ss | 0.7 | 0.9 | met |
| Slicer noise that the estimate assumes (model) | no limit | 1.5 | mV | tt | 1.5 | 1.5 | met (stretch) |
| Worst setup slack at the slow corner (routed logic) | at least 0 |  | ns |  |  |  | not measured |
