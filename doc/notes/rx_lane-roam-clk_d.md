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

`de` made no error in the 41 bits decided during the walk, so the data path
kept working, but clk_d is not left alone. Most of the movement follows the
code and stays after the walk ends, which points at the monitor's mixer
loading the shared clk_inbuf outputs differently at each weight. The single
9.4 ps edge follows the update from -9 to -10 by 270 ps. The budget holds
15 ps for interpolator error, so 9.4 ps spends most of it.

## Status

Not fixed. The figures are printed as `roam_clk_d_shift_ps` and
`roam_de_errors` at every corner. Buffering `pi_mon`'s inputs from
`pi_cdr`'s, or a dummy mixer load that keeps clk_inbuf's load constant over
the roam, are the fixes to try in the clock path.
