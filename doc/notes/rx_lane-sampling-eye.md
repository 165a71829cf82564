# rx_lane: eye height at the sampling instants

## What failed

The lane took `eye_height_55ps_mv` as the least opening across 55 ps either
side of the folded eye's own centre. Where clk_d and clk_db actually sample
was never measured, so a data clock sitting off the centre (by the CDR
code's quantisation, the interpolator's error or the odd clock's duty-cycle
error) could leave the row met while a slicer sampled near an edge of the
eye.

## Fix

The lane now reads the rising edges of clk_d (the even slicer `de`) and of
clk_db (the odd slicer `do`) at half the supply over the compared bits. Each
bit's CTLE output is taken from 55 ps before to 55 ps after its own clock
edge, the opening over that window is found separately for the even and the
odd bits, and the worse of the two is `eye_height_55ps_mv`. We use clk_db
rather than clk_d falling because `do` is clocked by clk_db through its own
buffer. The instant is the clock's mid-rail crossing, and the comparator
resolves a little after it, which the margin covers. The folded eye's rows
(`eye_height_mv`, `eye_width_ui`) are unchanged, and the old figure is still
printed as `eye_height_centre_55ps_mv` for comparison.

The lane also prints the eye's inner edges at clk_d's instant
(`eye_inner_top_mv`, `eye_inner_bottom_mv`), the levels that the monitor's
threshold must reach to find the top and bottom of the eye. The threshold
span is not measured in the lane run. It comes from the `grid` bench at the
same corner.

## Result

`signoff sim signoff/saascan.toml lane --corner tt` (schematic, long channel,
codes found by the lane itself):

| Figure | tt |
|---|---|
| clk_d and clk_db after the folded eye's centre | 5.4 ps |
| Opening across +-55 ps, even bits | 301.2 mV |
| Opening across +-55 ps, odd bits | 292.1 mV |
| `eye_height_55ps_mv` (worse of the two) | 292.1 mV |
| Around the folded centre (old figure) | 292.1 mV |
| Inner edges at clk_d's instant | +157.4 / -156.7 mV |

At tt the data clocks sit close enough to the centre that the old and the
new figure agree. With the grid bench's tt span of -165.2 to +160.4 mV, the
top edge lies only 3 mV inside the threshold's reach, less than the two
codes (about 10 mV) that the plan asks for.
