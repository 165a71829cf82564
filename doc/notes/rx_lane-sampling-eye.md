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

Schematic, long channel. The first tt column ran before the CTLE's first
stage got its differential shunt, which halves its gain so that the eye stays
inside the monitor's span. The other columns ran with the shunt. The tt run
with the shunt took its codes from the logic on the model
(`scripts/lane.py --channel long --codes model`, run directly at tt), the
others took codes found by the lane itself through
`signoff sim signoff/saascan.toml lane --corner NAME`.

| Figure | tt, no shunt | tt, model codes | ss | ff |
|---|---|---|---|---|
| clk_d after the folded eye's centre | +5.4 ps | -15.9 ps | -5.5 ps | -5.2 ps |
| Opening across +-55 ps, even bits | 301.2 mV | 148.3 mV | 193.9 mV | 105.7 mV |
| Opening across +-55 ps, odd bits | 292.1 mV | 152.0 mV | 193.2 mV | 107.0 mV |
| `eye_height_55ps_mv` (worse of the two) | 292.1 mV | 148.3 mV | 193.2 mV | 105.7 mV |
| Around the folded centre (old figure) | 292.1 mV | 148.3 mV | 193.2 mV | 104.3 mV |
| Inner edges at clk_d's instant (mV) | +157.4 / -156.7 | +79.5 / -77.9 | +104.1 / -102.1 | +56.7 / -52.6 |

With the lane's own codes the data clocks sit within 6 ps of the centre, so
the old and the new figure agree within 1.5 mV. With the model's CDR code
clk_d samples 16 ps early, and the two still agree because the eye is flat
across its middle. A clock further off the centre would separate them. Before
the shunt the top edge at tt lay only 3 mV inside the grid bench's tt span
(-165.2 to +160.4 mV), less than the two codes that the plan asks for. With
the shunt the edges lie well inside at every corner run here.
