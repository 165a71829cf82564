# CTLE layout: capacitance of the two halves

## What was unequal

The drawn CTLE had mirrored devices but not mirrored wiring. In the extracted layout (capacitance only, `signoff extract signoff/ctle.toml ctle`) the P and N nets of most pairs differed by 10 to 22 %, and the stage-2 tail gate line `bias` coupled 13.9 fF to `mid_p` against 0.6 fF to `mid_n`. Unequal half-circuit capacitance turns common mode into a differential signal and skews the outputs, and one-sided coupling puts signal on the tail bias.

## Cause

Each net had one metal4 track across the whole channel. Only one net of a pair could sit next to its row, so the other climbed 20 to 25 um further on every riser (`src1_n` at 25.8 um against `src1_p` at 3.8 um). The rows were not mirror images either, because cells placed on one side only (`RS2`, `RD1`, the switches) pushed later cells on that side outward, and the P and N tracks then had different neighbours over different lengths. `bias` was simply the track next to `mid_p`.

## Fix

- Cells are placed in mirror pairs. A cell on the right starts where its left partner started (`M1N_b` with `M1N_a`, `CB1N` with `CB1P`, and so on), so every mirrored tap lands on a mirror lane.
- The track list gives the order left of the axis. Right of it every `_p` track swaps slots with its `_n` mate, so the right half of the channel is the mirror image of the left with the names swapped. A pair's two tracks cross over at the axis, the climbing net on metal3 and its mate under it on metal2, each pair in its own column within 7 um of the axis.
- A net whose taps stop short of its mate's mirror image gets a stub, so both tracks of a pair have the same length. Tracks of other nets that reach the stages (`top2`, `long_b`, `cal` and the rest) are drawn symmetric across the stages.
- The cells beside stage 2 in the upper row stand 10 um further out. The `top2` risers of `RT2` and `MP2` had coupled more to the left half.

The track order matters for the short setting. We measured the ss short peaking with 10 fF to vss added on both halves of one node, in the ss deck that `signoff run` wrote for an intermediate version of this layout. It rose by 0.13 dB for `src1`, 0.10 dB for `cb1` and 0.065 dB for `src2`. Capacitance between a source and its own gate or `mid` net lowered it by 0.04 dB, and 5 fF between `src1_p` and `src1_n` counted like 10 fF to ground on each. So the pairs of each stage nest about a centre slot, and every source track lies between its own gate (or `mid` net) and its own degeneration node.

Two simpler orders were tried first, each through `signoff run signoff/ctle.toml`:

| Order | src1 p / n | src1 across | Short peaking at ss |
|---|---|---|---|
| Committed layout before this change | 67.4 / 79.5 fF | 1.7 fF | 3.46 dB |
| Mates one empty slot apart | 63.9 / 65.1 fF | 7.0 fF | 3.67 dB |
| The same, with a vss shield in the empty slot | 71.2 / 72.4 fF | 1.9 fF | 3.75 dB |
| Nested about a centre slot (this layout) | 74.5 / 74.7 fF | 2.5 fF | 3.10 dB |

## Results

Total capacitance of each net in the extracted layout, from `signoff extract signoff/ctle.toml ctle`.

| Pair | Before, P / N | After, P / N | After, difference |
|---|---|---|---|
| outp / outn | 37.2 / 45.4 fF | 51.6 / 50.7 fF | 1.7 % |
| src1_p / src1_n | 67.4 / 79.5 fF | 74.5 / 74.7 fF | 0.3 % |
| src2_p / src2_n | 94.6 / 106.9 fF | 112.0 / 113.5 fF | 1.3 % |
| cb1_p / cb1_n | 33.0 / 42.5 fF | 40.2 / 41.0 fF | 2.0 % |
| cb2_p / cb2_n | 48.8 / 54.6 fF | 57.2 / 57.4 fF | 0.3 % |
| mid_p / mid_n | 72.0 / 73.0 fF | 85.9 / 85.9 fF | 0.0 % |
| gate_p / gate_n | 47.6 / 49.8 fF | 62.7 / 62.9 fF | 0.3 % |
| sh1_p / sh1_n | 19.1 / 19.9 fF | 18.5 / 20.0 fF | 7.7 % |
| sh2_p / sh2_n | 24.7 / 21.1 fF | 27.5 / 27.7 fF | 0.7 % |
| inp / inn | 12.0 / 13.6 fF | 12.1 / 12.1 fF | 0.0 % |

`bias` now couples 2.9 fF to each of `src1_p` and `src1_n`, 5.9 fF to each of `src2_p` and `src2_n` (through the tail devices' own gates), and nothing over 0.6 fF to any other pair net. Its coupling to `cal` fell from 28.3 fF to 11.8 fF.

The source nets carry more total capacitance than before, but most of the increase is to their own gate, `mid` and degeneration nets, and the short setting's peaking fell. The `ctle` bench on the extracted layout (`signoff run signoff/ctle.toml`, the worse of the two monitor states) gave:

| Corner | Peaking long | Peaking short | Output common mode |
|---|---|---|---|
| tt | 16.62 dB | 2.10 dB | 1.316 V |
| ss | 17.48 dB | 3.10 dB | 1.294 V |
| ff | 14.10 dB | 1.18 dB | 1.306 V |

The same run passed DRC (both decks), LVS (77 devices and 11 ports) and PEX, with 2135 fF of wiring and 169,306 um2 of area (2044 fF and 167,325 um2 before). The planted fault on `MC2` is still caught by LVS.

## What is left

The totals of `sh1_p` and `sh1_n` differ by 1.5 fF (7.7 %). The difference follows the terminals of the switch `MH1`, since swapping its drain and source gave 6.8 % the other way. The couplings below, taken from the same extraction, still differ by more than 5 % with one of them over 1 fF. Each is given as P net against N net, and a pair net on the other side is replaced by its mate.

| P net to | N net to | P | N |
|---|---|---|---|
| `outp` to `top1` | `outn` to `top1` | 3.68 fF | 4.72 fF |
| `outp` to `vdd` | `outn` to `vdd` | 2.32 fF | 2.12 fF |
| `src2_p` to `vss` | `src2_n` to `vss` | 36.06 fF | 38.42 fF |
| `src2_p` to `top2` | `src2_n` to `top2` | 2.93 fF | 2.64 fF |
| `cb1_p` to `vss` | `cb1_n` to `vss` | 11.83 fF | 12.49 fF |
| `cb1_p` to `long` | `cb1_n` to `long` | 0.55 fF | 1.08 fF |
| `cb2_p` to `long` | `cb2_n` to `long` | 0.57 fF | 1.37 fF |
| `mid_p` to `long_b` | `mid_n` to `long_b` | 1.21 fF | 0.41 fF |
| `sh1_p` to `vss` | `sh1_n` to `vss` | 5.18 fF | 6.18 fF |
| `sh1_p` to `long_b` | `sh1_n` to `long_b` | 0.24 fF | 1.02 fF |
| `sh2_p` to `long_b` | `sh2_n` to `long_b` | 0.28 fF | 1.22 fF |
| `outp` to `src2_n` | `outn` to `src2_p` | 9.44 fF | 8.68 fF |
| `outp` to `src2_p` | `outn` to `src2_n` | 1.82 fF | 1.54 fF |
| `src2_p` to `mid_n` | `src2_n` to `mid_p` | 2.10 fF | 1.37 fF |
| `src2_p` to `sh2_n` | `src2_n` to `sh2_p` | 2.16 fF | 2.53 fF |
| `cb2_p` to `sh2_n` | `cb2_n` to `sh2_p` | 2.40 fF | 2.12 fF |
| `src1_p` to `sh1_n` | `src1_n` to `sh1_p` | 1.24 fF | 1.32 fF |

The likely sources are the cells that sit on one side of the axis or are not symmetric in themselves: the switches `MC1`, `MC2`, `MH1` and `MH2` with their gate nets `long` and `long_b`, the resistors `RS1`, `RS2` and `RD1`, and the capacitor `CS2`, whose bottom plate is `src2_n`. We have not measured the share of each cell.
