# rx_bias: a bandgap that holds under mismatch

## Design
The bandgap has two branches fed by matched PMOS sources on one gate, `pg2`. The unit branch runs from M16 through R3 into the unit emitter Q1, and its top `vbg` is the bandgap voltage. The PTAT branch runs from M17 through R4 and R2 into Q2, 48 units. A PMOS LVT pair (M19, M20) senses the two emitter-side nodes, `qe1` and `nr`, and a second stage (M33 into the diode M26) sets `pg2`. Because the sense points sit below R3 and R4, a source mismatch enters only through the emitters' VT ln(I1/I2), and not as a drop across R3 or R4.

`vref` is taken from `vbg` through a divider (RA, RB) that sets the output 1.2 % below the bandgap, so that the CTLE's common mode lands near 1.30 V. A copy of the divider's load (RC) hangs from the top of the PTAT branch, so both emitters still carry equal currents (`doc/notes/rx_bias-output-divider.md`). The amplifier's tail M18 is biased from `vbn` through M35 and M34 (`doc/notes/rx_bias-amplifier-tail.md`). Start-up (M21 to M24) and power-down (M25, M27) are the devices of the old core, moved across. The bandgap fills the right half of `cells/rx_bias.sch`, with the tail bias and the amplifier on its left and the start-up devices on its right.

With N = 48 the PTAT voltage is VT ln 48 = 100 mV at 27 °C, so R3/R2 falls from 8.4 to 4.9. An amplifier offset reaches `vref` multiplied by about R3/R2 + 1/ln 48 = 5.1, and a source mismatch as 4.4 to 4.8 mV for each mV of threshold. These gains were measured by putting a 1 mV source in series with one gate of each pair (scratch operating points of the cell, schematic).

## Budget
Threshold mismatch is the kit's coefficient over the square root of the device area (`models_global.spice`), taken for the difference of two devices.

| Source | Devices | Area a device | Mismatch (1 sigma) | Gain to `vref` | `vref` (1 sigma) |
|---|---|---|---|---|---|
| Branch sources | M16, M17, `pfet_01v8` 14/7 um | 98 um2 | 0.84 mV | 4.4 to 4.8 | 3.7 to 4.0 mV |
| Amplifier pair | M19, M20, `pfet_01v8_lvt` 24/8 um, 2 fingers | 384 um2 | 0.79 mV | 5.1 | 4.0 mV |
| Amplifier loads | M28, M29, `nfet_01v8` 8/20 um | 160 um2 | 0.38 mV | 5.0 to 5.3 | 2.0 mV |
| R2 | `res_high_po` 1.41 x 90 um | 127 um2 | 0.18 % | 3.9 to 6.3 mV/% | 0.7 to 1.2 mV |
| R3 | `res_high_po` 1.41 x 440 um | 620 um2 | 0.08 % | 3.3 to 5.3 mV/% | 0.3 to 0.4 mV |
| Divider RA, and RC against RA + RB | `res_xhigh_po` 0.69 um wide | 3.4 and 280 um2 | 2.5 % and 0.28 % | | 0.5 mV |
| Emitters | Q1, Q2 | | 0.22 % in Is, 0.06 mV in VBE | 5.1 | 0.3 mV |
| Bandgap, in quadrature | | | | | 6.0 mV (0.50 %) |
| CTLE servo, on its common mode | | | | | about 12 mV |

The bandgap's share was checked by drawing the kit's mismatch on the cell alone: 4.8 mV over 40 seeds at tt and 5.0 mV over 30 seeds at ss, 105 °C (scratch operating points, schematic). The bias rows' own ten samples give 4.7 mV at ss, 1.71 V, -40 °C. Against the 0.8 % that the common-mode rows leave for `vref`, the bandgap now takes about half.

The CTLE's servo is the larger term. Its share was read from the bias bench as the spread of the common mode beyond 13/12 of the spread of `vref`, and it comes from the CTLE itself (`doc/notes/ctle-servo-offset-temperature.md`).

## Headroom
The pair's gates sit on the emitters, which reach 0.83 V at -40 °C. At ss, 1.71 V, -40 °C the pair needs about 0.65 V of gate drive at 0.2 uA a side, so the tail keeps about 0.22 V across it. The bias bench reads the tail's headroom as its source-drain voltage less the voltage at which a replica of it, on the same gate, carries 95 % of its current at 0.5 V. Hot, the emitters fall to 0.58 V and the pair keeps at least 0.27 V across it at ff (`doc/notes/rx_bias-amplifier-pair-headroom.md`).

## Results
All figures below are from `signoff sim signoff/saascan.toml bias --corner tt,ss,ff` at revision 1709f96, ten fixed-seed mismatch samples at each supply and temperature end (`rx_bias`, DACs, pads and termination schematic, CTLE extracted). The nominal `vref` is 1.197 V (tt, 1.8 V, 27 °C), so the row `bias_vref` holds 1.161 to 1.233 V.

| Corner | End | `vref` | sigma | CTLE common mode | Tail headroom | Start-up |
|---|---|---|---|---|---|---|
| tt | 1.71 V, -40 °C | 1.191 to 1.205 V | 4.6 mV | 1.275 to 1.316 V | 0.124 V | 10.3 to 13.1 us |
| tt | 1.89 V, -40 °C | 1.191 to 1.205 V | 4.6 mV | 1.277 to 1.312 V | 0.301 V | 9.0 to 11.5 us |
| tt | 1.71 V, 105 °C | 1.183 to 1.196 V | 4.6 mV | 1.245 to 1.277 V | 0.617 V | 4.9 to 5.7 us |
| tt | 1.89 V, 105 °C | 1.183 to 1.196 V | 4.7 mV | 1.290 to 1.320 V | 0.793 V | 4.5 to 5.2 us |
| ss | 1.71 V, -40 °C | 1.192 to 1.206 V | 4.7 mV | 1.274 to 1.315 V | 0.049 V | 14.0 to 18.3 us |
| ss | 1.89 V, -40 °C | 1.192 to 1.206 V | 4.7 mV | 1.285 to 1.317 V | 0.226 V | 12.3 to 16.1 us |
| ss | 1.71 V, 105 °C | 1.183 to 1.197 V | 4.8 mV | 1.276 to 1.304 V | 0.559 V | 6.5 to 7.8 us |
| ss | 1.89 V, 105 °C | 1.184 to 1.197 V | 4.8 mV | 1.284 to 1.322 V | 0.735 V | 6.1 to 7.3 us |
| ff | 1.71 V, -40 °C | 1.190 to 1.204 V | 4.4 mV | 1.282 to 1.319 V | 0.192 V | 7.6 to 9.3 us |
| ff | 1.89 V, -40 °C | 1.190 to 1.204 V | 4.4 mV | 1.274 to 1.311 V | 0.369 V | 6.4 to 8.0 us |
| ff | 1.71 V, 105 °C | 1.182 to 1.195 V | 4.5 mV | 1.207 to 1.244 V | 0.668 V | 3.6 to 4.1 us |
| ff | 1.89 V, 105 °C | 1.182 to 1.195 V | 4.5 mV | 1.287 to 1.312 V | 0.841 V | 3.2 to 3.7 us |

`vref` stays within 1.182 to 1.206 V, -1.3 % to +0.8 % of its nominal, at all 120 points. The tail keeps at least 0.049 V above what it needs (ss, 1.71 V, -40 °C), against the row's 0.02 V. The CTLE's common mode misses 1.26 V at 105 °C and 1.71 V, at ff in every sample and at tt in two. There the CTLE's top nodes sit 51 mV under `vdd` with the servo's bleed devices fully on, so the level is the CTLE's limit and not `vref` (`doc/notes/ctle-servo-offset-temperature.md`). Every other point holds 1.274 to 1.322 V.

Without mismatch the CTLE's common mode is 1.308 V at tt, 1.293 V at ss and 1.296 V at ff (`signoff sim signoff/saascan.toml ctle --corner tt,ss,ff`, 1.316, 1.294 and 1.306 V before). `vref` needs 2.0 to 4.4 us to recover from a `pd` release and 3 to 18 us to start after a 2 us supply ramp (`doc/notes/rx_bias-startup-slew.md`). The cell draws 172 uA at tt from its own supply in the bias bench, against 188 uA for the old core.

With `trim_dac` on `vref` and the slicer passing it on, the other benches were run once at tt on the new cells (`signoff sim signoff/saascan.toml grid`, `model slicer_noise` and `lane`, `--corner tt`, CTLE extracted, the rest schematic). Every row met except the stretch step: the threshold span is -156.8 to +152.5 mV with a largest step of 5.09 mV, the lane reads 0 errors in 272 bits with a 164 mV eye and 11.68 pJ/bit, and the model bench locks over 600 ppm. The threshold span scales with `vref`, which sits 0.6 % lower at tt than before.
