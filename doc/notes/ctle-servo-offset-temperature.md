# CTLE: servo offset moves with temperature

## What we see
The CTLE's output common mode is servoed to 13/12 of `vref`, but it sits above that by an amount that depends mostly on temperature. Over hand runs of the bias bench's deck without mismatch (schematic cells, CTLE extracted) the common mode less 13/12 `vref` is:

| Corner | -40 °C | 27 °C | 105 °C |
|---|---|---|---|
| tt | -1.7 mV | +11.9 mV | +8.0 mV |
| ss | +0.9 mV | +11.3 mV | +3.4 mV |
| ff | -0.4 mV | +15.3 mV | +9.3 mV |

The offset peaks near room temperature, as the bandgap's own curvature does, so no setting of the bandgap's ratio can flatten the sum. The best centring we found puts the common mode at 1.308 V at tt, 1.293 V at ss (105 °C) and 1.296 V at ff (-40 °C), so it stays within 8 mV of 1.300 V at the three corners but not within 5 mV.

## Mismatch
Under the bias rows' fixed-seed samples the common mode spreads 7 to 13 mV (1 sigma) over the corners and ends while `vref` spreads 4.4 to 4.8 mV, so up to about 12 mV comes from the CTLE's own servo (its OTA pair and the replica against the stage). That is the largest term in the common mode's budget.

## Hot and low supply
At 105 °C and 1.71 V the common mode falls to 1.207 to 1.244 V at ff and 1.245 to 1.277 V at tt, with `vref` in place. In a rerun of ff sample 10 with the CTLE's inner nets printed, both top nodes sat at 1.658 V, 51 mV under `vdd`, and the bleed gates at 0.45 V, so the servo had no range left. The CTLE draws 4.21 mA at ff, 105 °C, 1.71 V against 2.81 mA at ff, -40 °C, 1.89 V (`signoff sim signoff/saascan.toml ctle --corner ff --at vdd=1.71 --at temp=105`), because the constant-gm bias raises its current as the mobility falls, and a low resistor corner raises it further. The load drop grows with it until the top nodes reach `vdd`. The crossings show the same limit (1.229 V at ff_hot_low, 1.232 V at ss_passives_low), as they did with the old bandgap (1.230 and 1.232 V).

## Status
Open. A tail current that follows vref over the load resistor would hold the load drop, but it would also move the CTLE's gain and peaking at ss, so it needs the whole lane run again. The centring fix is in the CTLE: a servo amplifier and replica matched well enough to hold its share to about 5 mV, and a replica that tracks the stage over temperature. The CTLE is drawn, so the change has to go into `layout/ctle.tcl` as well.
