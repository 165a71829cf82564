# Short-channel lane off the typical corner

The short channel is held at tt only, like the specification's own short-channel rows. When the roam walk's row on `lane_short` ran at every corner, the ss run stopped before the transistor lane started:

```
PlotInputError('scan map: the tallest open column reaches the edge of the threshold grid')
```

The model's eye on the short channel at ss is 365 mV tall (clean-clone CI run of 7434b3a, model), which is taller than the monitor's threshold span of about ±165 mV. The scan then finds no closed code above or below the open column, so the scan map has no height to report. It is not a fault of the lane, because the monitor is specified to map the long channel's eye (review P1).

The row `roam_clk_d_shift_short` therefore runs at tt, where the same run read 0.33 ps, and `roam_clk_d_shift` holds the long channel at every corner (0.33, 1.03 and 0.21 ps at tt, ss and ff in that run).
