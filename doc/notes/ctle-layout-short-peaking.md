# CTLE layout: short-setting peaking raised by source-node wiring

## What failed

The first extraction of the drawn CTLE missed the short-setting row at ss, 4.0035 dB against at most 4 dB, in `signoff run signoff/ctle.toml`. On the schematic the same bench gives 2.78 dB at ss (`signoff sim signoff/saascan.toml ctle --corner ss`). Extraction had added 0.9 to 1.2 dB to the short setting and 0.2 to 1.3 dB to the long one.

## Cause

In the short setting the zero sits where the source resistance meets the capacitance across the sources. Any capacitance on `src1_p`, `src1_n`, `src2_p` and `src2_n` lowers that zero. The first floorplan put 90 to 130 fF of wiring on each of those nets:

- Their tracks ran in the middle of the routing channel, so the source risers climbed 15 to 30 um of metal3.
- The `_p` and `_n` tracks of each pair were neighbours. Capacitance between the two sources counts twice in the differential half circuit.
- The kit's MIM PCell covers the whole top plate with metal4, and Magic extracts that metal4 over the metal3 bottom plate as wiring capacitance. Across `CB2P` alone this was 44 fF.

## Fix

The layout was redrawn with both stages mirrored about one axis, stage 1 in the lower row and stage 2 in the upper one as before. Each row's own nets have their tracks on the channel edge next to it, with the two sources of a stage at opposite ends of that group. The MIM top contact now covers a fifth of the plate, and the stage-1 load resistors sit outside the tails and degeneration capacitors, which shortens the source tracks and puts a little more load on `mid_p` and `mid_n`. The source nets came down to 67 to 107 fF, with 20 fF across `CB2P`, after the stage-2 tracks were also widened to 2 um for their via cuts.

Putting both sources of a stage on the channel edge with one DC track between them was tried next and did worse (3.75 dB at ss against 3.55 dB in the same layout with the tracks apart). The shorter risers cut the two stage-1 source nets from 152 fF to 125 fF in all, but the capacitance between `src1_p` and `src1_n` rose from under 3 fF to 6 fF and counts twice, so the tracks stay apart.

## Results

The `ctle` bench from `signoff sim signoff/saascan.toml ctle --corner X` (schematic) and from `signoff run signoff/ctle.toml` (extracted layout, capacitance only). Each figure is the worse of the two monitor states, as the row takes it.

| Corner | Peaking long, schematic | Peaking long, extracted | Peaking short, schematic | Peaking short, extracted |
|---|---|---|---|---|
| tt | 16.43 dB | 16.84 dB | 1.66 dB | 2.37 dB |
| ss | 17.94 dB | 17.84 dB | 2.78 dB | 3.46 dB |
| ff | 13.42 dB | 14.21 dB | 0.84 dB | 1.38 dB |

The short setting still reads 0.5 to 0.7 dB above the schematic, which leaves 0.54 dB to the row at ss. The output common mode moves by at most 3 mV (1.316, 1.294 and 1.306 V extracted at tt, ss and ff) and the supply current by under 1 %.

## Later change

The channel was later mirrored about the axis to make the two halves equal (`doc/notes/ctle-layout-symmetry.md`). That changed the track order described above and brought the short setting to 2.10, 3.10 and 1.18 dB at tt, ss and ff (extracted, `signoff run signoff/ctle.toml`).
