# Model: transmitter phase against the lane's clocks

## What failed

The lane trains the logic on the model and holds the codes it found on the
transistor lane. With the model's CDR code, clk_d rose 5.4 ps (tt),
−9.0 ps (ss) and 18.4 ps (ff) from the folded eye's centre on the long
channel and −15.4 ps on the short channel at tt (`sample_offset_even_ps`,
clean-clone sign-off run). A code found on the model should land where the
model put it.

## Cause

The model counts time from a ckip rising crossing, and its interpolator
tables give each code's decision instant from that crossing. The model
bench started the transmitters on that crossing (`+tx_delay_ps` 0). In the
lane the first bit leaves at 1 ns and the ckip source crosses at 20 ps, so
there the bits start 980 ps after a crossing, 20 ps earlier modulo one UI
than on the model. The characterisation also drove the interpolators from a
trapezoid clock and timed them from the loaded ckip pins, while the lane
drives a clipped sine (`doc/notes/rx_lane-runtime.md`).

## Fix

Both benches now take their clock sources from `scripts/clocks.py`, and the
characterisation counts every interpolator delay from the source's
crossing (the pins cross 1.6 ps later at tt). `lane.transmitter_phase()`
computes the lane's start from its own constants, and
`scripts/model_bench.py` passes it to every model run. The model's decided
bit then had to learn the transmitter's start
(`doc/notes/model-decided-bit-start.md`).

With the same tt parameter file, the loop's mean code in traffic moves
from 55.7 to 54.5 on the long channel and from 5.7 to 4.5 on the short
one, 1.2 codes or about 20 ps, as it should. The lock range (600 ppm), the
jitter tolerance (0.8 UIpp) and the CTLE picks on the model are the same
with either start.

## What remains

The lane now also prints where the slicers decide, and the model's view of
the same code. Long channel from `signoff sim signoff/saascan.toml lane
--corner tt,ss,ff`, short channel from `signoff sim signoff/saascan.toml
lane_short --corner tt` (schematic, CTLE extracted):

| Figure (ps) | Long tt, code 54 | Long ss, code 43 | Long ff, code 1 | Short tt, code 4 |
|---|---|---|---|---|
| clk_d after the folded eye's centre (`sample_offset_even_ps`) | −27.7 | −35.2 | −12.8 | −32.7 |
| Slicer aperture, decision after the clock's mid-rail crossing (`model_aperture_ps`) | 16.1 | 21.2 | 11.1 | 16.1 |
| Decision instant after the eye's centre (`decision_offset_even_ps`) | −11.6 | −14.0 | −1.7 | −16.6 |
| The model's decision after its own eye's centre (`model_sample_offset_even_ps`) | −2.6 | −1.9 | +6.9 | −8.0 |
| Model eye centre less the transistor eye centre (`model_eye_centre_error_ps`) | −7.5 | −11.1 | −6.6 | −7.1 |
| Rest: the lane's interpolator against its characterisation | −1.5 | −1.0 | −2.0 | −1.5 |

Before the fix the decision instants sat +21.5, +12.2 and +29.5 ps after
the centre on the long channel (the pending row's edge offsets plus these
apertures). A first short-channel run at tt took the loop's last code, 5,
and read −15.4 ps for the edge and +0.7 ps for the decision.

Three parts remain, and none of them is the transmitter's phase.

1. The slicer decides 11.1 to 21.2 ps (tt 16.1 ps) after its clock crosses
   mid-rail. The model
   places the decision instant, not the clock edge, on the eye, so with a
   perfect model clk_d rises an aperture early. `sample_offset_even_ps`
   measures the edge, and before this fix the 20 ps phase error happened to
   cancel most of the aperture (long tt: +5.4 ps edge, +21.5 ps decision).
2. The model's CTLE output leads the transistors' by 6.6 to 11.1 ps on both
   channels, with the eye heights within 2 %. About 5 ps of it is the
   clocked slicers' load, which the characterisation does not see
   (attempt 3). The CTLE fit is not the cause: its
   phase follows the measured AC response within 1 ps of delay from 0.3 to
   3 GHz (long and short setting), and its filter holds the input linear
   between samples, so it adds no half-sample delay. The folded eyes of the
   model and the lane give the same centres over bits 20 or 32 onwards.
3. One static code stands for a loop that dithers by one or two codes of
   16 to 17 ps, so the decision lands up to half a step from the loop's
   centre. At tt the mean code in traffic sits +0.5 ps (short) and +5.5 ps
   (long) from the model's eye centre, and rounding puts it at −8.0 and −2.6 ps.

## Attempts

1. Transmitter phase computed from the lane's constants, with shared clock
   sources: moves the model's code by the expected 20 ps. Long tt edge
   offset +5.4 to −27.7 ps, decision offset +21.5 to −11.6 ps.
2. The CDR code handed to the lane is the loop's mean in traffic instead of
   its last code: removes the dither's chance, leaves the half-step
   rounding. Short tt decision offset +0.7 ps (last code 5) against
   −16.6 ps (mean code 4), the same loop.
3. Slicer clocks in the CTLE's characterisation. The characterisation's AC
   deck holds the five slicer clocks low, while the lane clocks them at
   1 GHz. `scripts/ctle_load.py` runs the long channel with both aggressors
   (PRBS7, 110 bits) through pads, termination, the extracted CTLE and
   `front_end`'s five slicers (trims 0, threshold +31), once with the clocks
   held low and once clocked by the lane's clock path (`bench_clocks`,
   `clk_inbuf`, `pi_cdr` and `pi_mon` at code 55), at tt. It reads
   `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_VDD` like a bench, and
   ran as `python3 scripts/ctle_load.py DIR --cdr 55` on the lane bench's tt
   header and cells with the CTLE extracted:

   | Figure | Code 55 | Code 63 |
   |---|---|---|
   | Clocked CTLE output's zero crossings after the held one's, mean (least, largest) over 45 | 5.46 ps (4.24, 6.89) | 5.27 ps (4.01, 6.25) |
   | Folded eye centre, clocked less held | 5.64 ps | 5.13 ps |
   | Eye height, held and clocked | 167.1 and 167.1 mV | 167.1 and 168.3 mV |
   | clk_d after the clocked eye's centre (lane at code 55: −18.0 ps) | −19.9 ps | +94.2 ps |

   Moving the clocks 114 ps against the data changes the delay by 0.2 ps,
   so it comes from the clocked comparators' average input load and not from
   kickback at the crossings. A short transient in the characterisation
   (`ctle_clocked`) was tried: both settings, each as a held and a clocked
   copy with five comparators, on PRBS7 behind a one-pole stand-in for its
   trace, with every comparator clock behind its own `clkbuf`, the delay it
   measured added to the fit's delay (tt: long 4.81 ps, 9.36 to
   14.17 ps, short 5.76 ps, 9.83 to 15.59 ps). It added about 67 CPU s at
   tt, and at ss the transient stopped at its first step ("timestep too
   small" on a comparator clock's source, `signoff sim signoff/saascan.toml
   model --corner ss`), so it is not in the characterisation. The figures
   below are from the tt run with it in.

   `signoff sim signoff/saascan.toml lane --corner tt` before (the main
   tree's last run of that bench) and after (schematic, CTLE extracted).
   Every lane row is met in both, with the same transistor figures:

   | Figure (ps) | Before | After |
   |---|---|---|
   | CDR code from the model, mean in traffic | 55 | 55 |
   | `model_sample_offset_even_ps` | +8.1 | +3.2 |
   | `model_eye_centre_error_ps` | −9.0 | −4.1 |
   | `sample_offset_even_ps` | −18.0 | −18.0 |
   | `decision_offset_even_ps` | −1.8 | −1.8 |

   The clocked slicers account for about 5 ps of the 9 ps lead at tt, and
   with the transient in, the model's eye centre sat 4.1 ps ahead of the
   lane's. The code
   handed to the lane stays at 55, so the lane's decision does not move. The
   remaining 4 ps are not explained yet. With the clocks held low, the
   front end's eye centre in `ctle_load.py` (4278.3 ps from the first bit's
   start) still sits 5.4 ps after the model's before this change
   (4272.9 ps), so the rest lies between the characterised blocks and the
   lane's front end, not in the clocks.
