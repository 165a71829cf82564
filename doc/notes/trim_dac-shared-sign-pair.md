# trim_dac: one sign pair for all bits

## What failed
Every bench that holds the five slicers spent most of its time in their trim DACs. Each DAC
had 98 transistors: every bit split its current into two halves, and each half had its own
NAND of bit and sign, an inverter and a pair of switches. The five DACs held 490 of the front
end's 770 transistors. In a 17.4 ns transient of the kickback deck at tt (same 1,262 time points
and about 5,600 Newton iterations either way), replacing the DACs by passive loads cut the
transient from 28.4 s to 7.6 s, so the DACs took about three quarters of the time. The offset
bench (30 runs a CI run), the kickback bench, the grid's front end and the lane all pay it.

## Cause
The decoding was built in transistors next to each bit, twice over, although the codes are
static while the slicers run.

## Fix
Each bit now has one current source of its whole weight (2, 4, 8, 16 and 32 units of
0.525 uA) and two switches: with the bit set it joins the node `x`, with the bit clear it is
sunk from `top`, the node that feeds both loads. One pair, `SP` and `SN`, steers `x` to
`outp` for a negative code and to `outn` for a positive one, so the sign is decoded once and
the bits need only an inverter each. A cleared bit's current still leaves `top`, so `MR`, the
common-mode servo's device, carries the same current at every code. The DAC has 41 devices
(35 transistors).

The code, the sign convention and the ports are unchanged. Standalone `op` sweeps in the
kickback deck (`/tmp` hand runs, schematic):

| Corner | Full scale, old | Full scale, new | Step at tt, new | Output common mode, new |
|---|---|---|---|---|
| tt | 164.2 mV | 160.8 mV | 4.21 to 5.35 mV (old 4.42 to 5.34) | 1.309 to 1.310 V |
| ss | 176.1 mV | 173.8 mV | | 1.309 to 1.327 V |
| ff | 153.6 mV | 149.1 mV | | 1.290 to 1.297 V |

Code zero is exactly balanced, as before. The output common mode now moves with the code by
up to 18 mV at ss, because `top` rises by the loads' drop as more bits are set and `MT` and
`MR` see a different drain voltage. The auxiliary pair takes that as a common-mode shift.

The same 17.4 ns transient takes 18.6 s instead of 33.8 s with the machine loaded as in CI
(9.5 s against 28.4 s on an idle machine), and the deck loads in about a third of the time
(hand runs of the kickback deck at tt, schematic).
Mismatch draws now fall on other devices, so every sample's trims differ from the old runs;
the offset bench at tt gives residuals of 0.53 to 2.67 mV over its ten samples
(`signoff sim signoff/saascan.toml offset --corner tt`, schematic).
