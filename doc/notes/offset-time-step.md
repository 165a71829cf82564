# Offset bench: decisions followed the time step at ff

## What failed

The `offset` row stopped at ff. On samples 1 and 2 the residual ramp found no threshold for `do`, `ee` and `mon`, whose decisions repeated patterns such as 0, 0, 1, 1 across the whole ±50 mV at the slicer input, while the same slicers decided steadily with the line held at DC.

## Cause

The bench ran its transients with a 50 ps maximum step. At ff a StrongARM regenerates in about 40 ps, so the decision was set by where the solver's time points fell in the regeneration and not by the input. The same two samples resolve with a 10 ps step (residuals 1.37 mV and 0.88 mV in a separate check run), and nothing in the circuit had to change.

## Fix

Every transient of `scripts/offset.py` now runs with a 10 ps step and a 10 ps maximum step, in the search and on the residual ramp, because a comparator decides in both. The search itself is unchanged: the binary search of `scripts/trim_search.py` with five decisions a step.

A sample now takes about 250 s to 275 s of one thread at tt, against 90 s to 160 s before. The front end comes from `spice/front_end.spice` and ngspice is held open through `scripts/spice_session.py`.

## Results

