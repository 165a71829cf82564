# CTLE: long-setting peaking with low resistors and capacitors

## What failed
At the crossed corner ss_passives_low (ss, 1.71 V, 105 °C, resistors and capacitors low) the long setting's peaking read 11.22 dB on the schematic against at least 12 dB. On the drawn CTLE it read 11.61 to 11.64 dB (`signoff sim crossings/saascan_crossings.toml ctle`, extracted). The sign-off ss corner puts the same transistors with high resistors and capacitors, so it never showed the problem.

## Cause
We ran the AC analysis of the `ctle` bench by hand on the extracted netlist at ss_passives_low and changed one thing at a time. Peaking is measured in the long setting with the monitor in reset.

| Change from ss_passives_low | Peaking | DC gain |
|---|---|---|
| none | 11.59 dB | −8.46 dB |
| resistors high | 15.67 dB | −10.60 dB |
| capacitors high | 13.44 dB | −8.46 dB |
| −40 °C | 13.78 dB | −11.73 dB |
| tt transistors | 12.46 dB | −9.37 dB |

Both stages lose about the same (5.7 dB and 5.9 dB of peaking each, against 9.6 and 8.3 dB at ss_cold), so the output poles are not the limit. The passives are. The low resistor corner lowers RS, and with the hot, slow input pairs the degeneration factor gm·RS/2 shrinks, so the DC gain rises and the ceiling on peaking falls. The low resistors and the low capacitors together also move the degeneration zero, at 1/(2π·RS·(CS + CB/2)), up toward 1 GHz.

## Attempt 1: larger long-setting capacitors (kept)
The switched capacitors CB1P/N and CB2P/N act only in the long setting, so they move the long setting's zero down without touching the short setting or the DC gain. On the hand AC runs, 30 % more area gave 13.13 dB at ss_passives_low with the short setting unchanged (1.13 dB), while 20 % more RS gave 13.10 dB but raised the short setting's peaking and cost 1.5 dB of DC gain. CB1 went from 14.77 to 16.84 um square and CB2 from 21.24 to 24.21 um square, in `cells/ctle.sch` and `layout/ctle.tcl`.

`signoff run signoff/ctle.toml` passes with the change (DRC in both decks, LVS, extraction, peaking at three corners, the planted layout fault). The block grows from 169,306 to 172,444 um² and its extracted wiring from 2,135 to 2,156 fF. Figures from that run and from `signoff sim signoff/saascan.toml ctle` (extracted, five slicers as load, range over the two monitor states):

| Corner | Peaking long | Peaking short | Output common mode |
|---|---|---|---|
| tt | 18.24 to 18.28 dB | 2.09 to 2.14 dB | 1.316 V |
| ss | 18.69 to 18.75 dB | 3.09 to 3.15 dB | 1.294 V |
| ff | 15.99 to 16.03 dB | 1.18 to 1.21 dB | 1.306 V |

At the crossed corners, from `signoff sim crossings/saascan_crossings.toml ctle` (extracted), before and after:

| Corner | Peaking long, before | Peaking long, after | Peaking short, after |
|---|---|---|---|
| ss_cold | 18.00 to 18.06 dB | 19.29 to 19.35 dB | 3.00 to 3.06 dB |
| ff_hot_low | 13.28 to 13.32 dB | 14.98 to 15.02 dB | 1.23 to 1.27 dB |
| ss_passives_low | 11.61 to 11.64 dB | 13.16 to 13.20 dB | 1.17 to 1.21 dB |
| ff_passives_high | 18.23 to 18.29 dB | 19.62 to 19.67 dB | 2.70 to 2.76 dB |

The long setting now peaks 1.2 to 1.7 dB more at every corner. The lane, the model's CTLE fit and the model bench were not run again with this change.
