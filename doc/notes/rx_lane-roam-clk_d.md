# rx_lane: clk_d moves while the monitor roams

## What was seen

The lane walks the monitor's roam one code a clk_d period after the compared
bits, from +8 up to +16 and down to -16, while traffic runs, and compares
clk_d's rising edges with their mean over the compared bits. In
`signoff sim signoff/saascan.toml lane --corner tt` (schematic, CDR code 24)
clk_d stayed within 0.21 ps of its mean while the monitor sat at +8, and
during the walk it moved as follows:

| Roam | clk_d against its mean |
|---|---|
| +8 to +16 and back to +8 | +0.0 to +1.7 ps |
| +7 to +1 | -0.9 to +0.6 ps |
| 0 to -9 | +0.9 to +5.4 ps |
| -10, first edge after the update | +9.4 ps |
| -11 to -16, and after the walk | +1.8 to +2.8 ps |

At ss (CDR code 9) clk_d stayed within 0.71 ps of its mean at roam +8. During
the walk it moved by up to 4.6 ps with the code, except for two single
edges: -17.7 ps after the step from roam +6 to +5 and +19.6 ps after the
step from -10 to -11.

At ff (CDR code 63) clk_d stayed within 0.11 ps of its mean at roam +8 and
moved steadily with the code from -1.3 to +5.9 ps, until one edge moved by
-21.5 ps after the last step, from roam -15 to -16.

`de` made no error in the 41 bits decided during the walk at any corner,
so the data path kept working, but clk_d is not left alone. The slow part
follows the code and stays after the walk ends, which points at the
monitor's mixer loading the shared clk_inbuf outputs differently at each
weight. The single large edges come on the first clk_d edge after the
monitor's own code steps from 15 to 14 (tt and ss), from 63 to 62 (ss) or
from 48 to 47 (ff), all next to a quadrant boundary, although the steps
from 31 to 30 and from 16 to 15 at tt moved clk_d by less than 1.5 ps. At
ss and ff the large edges exceed the 15 ps that the budget holds for
interpolator error.

## Status

Fixed at its cause: each interpolator now has its own input buffers
(`clock-path-own-input-buffers.md`). The figures are printed as
`roam_clk_d_shift_ps` and `roam_de_errors` at every corner, and the project
rows `roam_clk_d_shift` and `roam_clk_d_shift_short` hold the first to 2 ps.
