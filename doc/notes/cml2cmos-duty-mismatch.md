# cml2cmos: duty cycle and edge spacing under mismatch

## What failed

Without mismatch the grid bench holds the data clock's duty-cycle error to
10 ps and the edge spacing (`clk_e` rise after `clk_d` rise) to 235 to
265 ps. On one fixed-seed mismatch sample of the lane at tt the edge clocks
sat 222.4 and 275.9 ps after the data clocks. A user's die is a mismatch
sample, so both figures must hold on every one.

## How it was measured

We used a small investigation deck, kept out of the repository: one
`pi_cdr` on a `clk_inbuf` pair of its own, driven from the same 50 ohm bench
clocks as in the grid bench, with `rx_bias` for `vbnc`, a `strongarm` and
`sr_latch` on each slicer clock, and the deserialiser's flip-flop pins and
wire on `clk_ds` to `clk_esb`. The codes are held at 0 for 30 periods and
then step through 8, 16, ..., 56 with 5 periods each. At every code the deck
reads the high time of `clk_d` and the rise of `clk_e` after `clk_d` and of
`clk_eb` after `clk_db`. Its headers are those that signoff writes for a
sample (the kit's continuous models with `MC_MM_SWITCH=1` and `seed` = 1 to
10), so the seeds are signoff's. Note that a seed draws per deck, so seed 5
here is a different die from seed 5 in the grid or the lane bench. To split
the error, the deck can run with a copy of the kit's FET and resistor
models that take a per-device switch, which turns mismatch off in chosen
cells while every draw stays the same.

Every figure below is schematic, from this deck, at the worst of the eight
codes. Duty error is the high time of `clk_d` less 500 ps.

## Cause

In the converter, the first inverter of each path and the cross-coupled
pair behind it act as a latch. Each path's mirror output (`ya`, `yb`)
swings slowly between 0.56 and 1.76 V, and `za` only flips when `ya` is near
the bottom or the top of that swing, which is where the mixer output peaks,
not where it crosses zero. There `ya` hardly moves, so a few millivolts of
threshold shift in the first inverter, or of offset anywhere ahead of it,
move the edge by tens of picoseconds. The worst offender was the 0.42/0.15
pull-down of the first inverter. For a device that small the kit multiplies
the area term of its threshold mismatch by about four, which gives about
55 mV of threshold spread. The 0.5/0.15 pull-downs of the cross-coupled
pair and of the output latch have about 44 mV.

Before any change, the ten samples at tt all ran short, by 15 to 64 ps,
and the edge spacing ranged from 204 to 288 ps.

## Split

Each group's mismatch alone, tt, seed 5 (all groups together: duty error
-64.5 ps, `clk_e` after `clk_d` 204.2 to 223.6 ps):

| Mismatch only in | Duty error (ps) | `clk_e` after `clk_d` (ps) | `clk_eb` after `clk_db` (ps) |
|---|---|---|---|
| converter first inverters (M6, M7, M13, M14) | -44.9 | 220.7 to 223.4 | 250.0 to 250.4 |
| converter cross-coupled pair (M15 to M18) | -10.3 | 240.8 to 241.7 | 260.1 to 261.5 |
| converter output inverters (M19 to M22) | +7.2 | 252.2 to 252.3 | 248.3 to 248.5 |
| converter pairs, mirrors and tails | -15.5 | 243.9 to 245.6 | 254.4 to 256.0 |
| `pi_mixer` | +9.6 | 248.4 to 259.0 | 239.1 to 253.0 |
| `clk_inbuf` | -12.9 | 241.8 to 258.3 | 241.8 to 258.3 |
| `rx_bias` | -0.9 | 249.8 to 249.9 | 249.8 to 250.0 |
| none | -0.9 | 250.0 | 249.9 to 250.0 |

The converter's own devices gave most of it. `clk_inbuf` and `pi_mixer`
reach the converter as an offset at the mixer output, which changes with
the code (up to 13 mV between codes in one sample), so they move both the
duty cycle and the spacing from code to code.

After the sizing below, seed 7 split the same way into -26.1 ps from the
converter's pairs, mirrors and tails, -14.0 ps from `clk_inbuf`, -10.1 ps
from `pi_mixer` and +3.2 ps from the clock buffers, with the converter's
inverters and latches below 3 ps each.

## Attempts

1. Sizing. Scaling every small converter device by three in W and L (the
   same W/L) stopped the converter at tt, because the stronger latch held
   `za` against the first inverter. Scaling by three only the pull-downs
   moved the nominal duty error to -14 ps. Scaling the small pull-downs by
   two (first inverters 0.84/0.3, cross-coupled pair and output latch
   1/0.3) and the input pairs to 8/0.3 (about 2.7 mV of threshold spread
   instead of 6.9 mV) kept the nominal duty error at -1.2 ps (tt),
   +0.9 ps (ss) and -5.3 ps (ff) and removed the first inverters' share
   (seed 7 split above). A larger mirror (24/0.5) changed seed 7 by under
   1 ps.
2. A duty-cycle loop inside the converter, with `out` and `outb` through
   RC filters onto an extra pair on each path's mirror nodes. With one RC
   of 20 to 50 ns, the loop starts from an operating point with both
   filters at a rail, and the converter stayed stuck or took more than
   60 ns to settle. With two RC stages of about 3 ns it starts in time, but
   every code step disturbs it for several periods, and without mismatch
   the duty error reached 18 ps and the spacing 236 to 263 ps. A loop slow
   enough to leave the code steps alone cannot settle within the grid's
   64 start-up periods.
3. A first stage that switches nearer the crossing. Weak cross-coupling
   (0.42/0.3) with a stronger first inverter re-centred for duty (pull-up
   7/0.35, pull-down 2/0.5) held the nominal duty error within 4.1 ps at
   all three corners, but the offset at the mixer output then turned into
   duty error at 2 to 3 ps a millivolt (seed 3: +42.2 ps, seed 7:
   -39.0 ps). An AC-coupled converter input added 17 ps of code-dependent
   duty error without mismatch.

The sizing of attempt 1 is kept in `cells/cml2cmos.sch`. It takes the
worst sample from 64.5 to 33.9 ps at tt, from 109.6 to 67.6 ps at ss and
from 52.8 to 30.5 ps at ff, but a few samples got worse (seed 3 at tt went
from -16.2 to +28.2 ps). Before, every sample ran short, and the sizing
removed that common shift, while the spread from the offset ahead of the
decision stayed. All three corners still miss, so the rows stay in
`signoff/pending` (`clock_duty_mismatch`).

## Figures

The ten samples at each corner, before the sizing and after it, worst
over the eight codes (investigation deck, schematic):

| Corner | Sample | Duty error before / after (ps) | `clk_e` after `clk_d` before / after (ps) | `clk_eb` after `clk_db` before / after (ps) |
|---|---|---|---|---|
| tt | 1 | -24.2 / -12.9 | 221.6 to 241.2 / 228.8 to 247.1 | 232.7 to 247.4 / 236.8 to 251.3 |
| tt | 2 | -37.1 / -23.0 | 221.3 to 252.5 / 238.7 to 268.1 | 217.6 to 248.3 / 228.0 to 257.1 |
| tt | 3 | -16.2 / +28.2 | 233.3 to 246.6 / 257.2 to 269.6 | 218.7 to 232.8 / 227.1 to 240.7 |
| tt | 4 | -18.8 / -28.0 | 252.5 to 262.1 / 242.9 to 249.7 | 265.1 to 276.4 / 257.4 to 268.4 |
| tt | 5 | -64.5 / -13.8 | 204.2 to 223.6 / 242.5 to 256.2 | 243.4 to 271.3 / 232.4 to 260.5 |
| tt | 6 | -24.1 / -15.6 | 242.8 to 251.5 / 245.5 to 253.6 | 245.9 to 259.3 / 239.1 to 252.2 |
| tt | 7 | -45.4 / -33.9 | 226.7 to 247.0 / 236.4 to 254.2 | 265.4 to 287.8 / 250.4 to 269.3 |
| tt | 8 | -15.2 / -16.0 | 251.0 to 264.8 / 246.3 to 259.7 | 243.9 to 261.9 / 238.6 to 255.8 |
| tt | 9 | -25.8 / -15.8 | 238.5 to 256.6 / 235.7 to 252.7 | 227.5 to 244.3 / 242.2 to 259.1 |
| tt | 10 | -18.0 / -21.5 | 244.9 to 257.5 / 243.3 to 256.3 | 246.0 to 264.5 / 235.6 to 254.5 |
| ss | 1 | -44.5 / +30.2 | 201.2 to 238.7 / 208.0 to 247.7 | 224.2 to 252.7 / 229.8 to 264.7 |
| ss | 2 | -88.7 / -57.5 | 189.2 to 257.5 / 220.7 to 290.0 | 199.7 to 261.7 / 203.7 to 272.6 |
| ss | 3 | -26.3 / +57.5 | 221.1 to 246.8 / 259.7 to 287.5 | 191.9 to 221.2 / 204.7 to 233.7 |
| ss | 4 | -35.3 / -49.3 | 254.0 to 273.0 / 236.3 to 252.0 | 272.0 to 292.6 / 262.2 to 280.6 |
| ss | 5 | -109.6 / -29.7 | 166.6 to 205.1 / 231.2 to 264.6 | 241.5 to 288.5 / 219.7 to 271.6 |
| ss | 6 | -42.6 / -27.9 | 235.6 to 256.0 / 240.3 to 261.7 | 246.1 to 269.5 / 230.0 to 256.4 |
| ss | 7 | -80.8 / -67.6 | 206.5 to 248.9 / 215.8 to 262.1 | 271.9 to 311.5 / 246.4 to 288.2 |
| ss | 8 | -31.9 / -34.9 | 252.9 to 278.2 / 244.6 to 270.4 | 239.3 to 267.4 / 232.1 to 260.1 |
| ss | 9 | -44.9 / -27.4 | 227.4 to 260.6 / 223.9 to 254.9 | 214.4 to 242.1 / 237.3 to 268.0 |
| ss | 10 | -32.3 / -34.1 | 242.6 to 270.6 / 240.7 to 272.0 | 239.9 to 273.4 / 218.1 to 256.7 |
| ff | 1 | -20.5 / -13.9 | 231.5 to 242.6 / 236.8 to 247.3 | 238.6 to 249.0 / 240.9 to 251.1 |
| ff | 2 | -20.4 / -18.5 | 234.3 to 255.0 / 243.3 to 263.7 | 223.7 to 244.7 / 233.3 to 253.8 |
| ff | 3 | -16.6 / +18.6 | 238.7 to 248.1 / 257.1 to 266.5 | 229.9 to 240.7 / 233.1 to 244.1 |
| ff | 4 | -13.0 / -24.3 | 251.3 to 257.5 / 245.3 to 249.6 | 260.3 to 269.3 / 254.6 to 263.7 |
| ff | 5 | -52.8 / -13.8 | 218.9 to 230.8 / 244.7 to 255.3 | 246.1 to 266.7 / 236.9 to 258.4 |
| ff | 6 | -20.0 / -15.7 | 244.1 to 251.8 / 246.1 to 253.0 | 245.0 to 255.8 / 240.7 to 251.4 |
| ff | 7 | -35.5 / -30.5 | 232.3 to 245.9 / 240.3 to 251.4 | 262.9 to 278.4 / 251.5 to 264.2 |
| ff | 8 | -14.6 / -16.0 | 249.3 to 259.3 / 246.4 to 256.8 | 245.0 to 259.8 / 240.0 to 254.5 |
| ff | 9 | -21.5 / -16.9 | 242.7 to 256.3 / 239.1 to 252.5 | 233.0 to 245.7 / 244.4 to 257.2 |
| ff | 10 | -13.1 / -19.4 | 245.5 to 254.6 / 244.4 to 253.0 | 245.3 to 259.7 / 238.8 to 253.4 |

The grid bench, without mismatch, after the sizing (schematic, CTLE
extracted; `signoff sim signoff/saascan.toml grid --corner X`):

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty-cycle error of `clk_d` (ps) | 1.33 | 1.70 | 5.37 |
| Edge spacing (ps) | 249.3 to 253.6 | 250.4 to 253.8 | 247.3 to 253.9 |
| CDR step, smallest / largest (ps) | 10.8 / 18.2 | 11.4 / 22.3 | 9.1 / 19.7 |
| Mixer input 10-90 % (ps) / third harmonic (dB) | 301.9 / 33.9 | 298.0 / 33.3 | 296.0 / 30.0 |

Before the sizing the quoted run of the grid read 0.94, 3.48 and 2.57 ps of
duty-cycle error. Only device sizes changed and no bias current was added;
`pi_cdr` drew 4.16 mA at tt in this run.

## What is left

What remains is offset ahead of the converter's decision (the converter's
pairs and mirrors, `pi_mixer` and `clk_inbuf`). With the near-sine input
each millivolt of it costs about 2 ps of duty error, so 10 ps over the
samples needs about 1.5 mV of total sigma. Sizing the mixer and input
buffer pairs for that would take several times their gate area, and so
several times the load on the 1 GHz nodes.
A duty-cycle trim that the logic sets once, during calibration, is the
remedy we propose. A comparator on the filtered `out` and `outb` would be
read by the sequencer, as the offset search does for the slicers, and the
trim would then stay still, so the code steps would not disturb it.
