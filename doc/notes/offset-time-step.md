# Offset bench: decisions followed the time step at ff

## What failed

The `offset` row stopped at ff. On samples 1 and 2 the residual ramp found no threshold for `do`, `ee` and `mon`, whose decisions repeated patterns such as 0, 0, 1, 1 across the whole ±50 mV at the slicer input, while the same slicers decided steadily with the line held at DC.

## Cause

The bench ran its transients with a 50 ps maximum step. At ff a StrongARM regenerates in about 40 ps, so the decision was set by where the solver's time points fell in the regeneration and not by the input. The same two samples resolve with a 10 ps step (residuals 1.37 mV and 0.88 mV in the review's check run), and nothing in the circuit had to change.

## Fix

Every transient of `scripts/offset.py` now runs with a 10 ps step and a 10 ps maximum step, in the search and on the residual ramp, because a comparator decides in both. The search itself is unchanged: the binary search of `scripts/trim_search.py` with five decisions a step.

A sample now takes about 250 s to 275 s of one thread at tt, against 90 s to 160 s before. The front end comes from `spice/front_end.spice` and ngspice is held open through `scripts/spice_session.py`.

## Results

Worst residual over the five slicers and ten mismatch samples, on the schematic with the CTLE's stage-1 shunt, from `signoff sim signoff/saascan.toml offset --corner X`:

| Corner | Worst residual | Sample | Searches ending at full scale |
|---|---|---|---|
| tt | 2.6 mV | 3 | 2 (sample 4) |
| ss | 3.1 mV | 1 | 0 |
| ff | 7.8 mV | 4 | 2 (sample 4) |

The ss figure covers samples 1 and 3 to 10 from that run and sample 2 from a run by hand with the same header and seed (1.5 mV), because the signoff run stopped on an operating-point message that the bench now passes (see offset-bench). Every sample of the row is listed in offset-bench. Samples 1 and 2 at ff, which stopped before, give 2.1 mV and 1.2 mV.
