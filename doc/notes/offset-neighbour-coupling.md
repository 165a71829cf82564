# Offset bench: a slicer's threshold follows the other slicers

The largest residual in the ss run is 10.0 mV on `do` (sample 3, trim -7). It is inside the
12 mV limit, but it shows that a slicer's threshold depends on what the other four slicers
are doing, so a trim found with all five near balance does not hold when they are not.

## What we measured

All runs below are ss sample 3 with the trims the search found (`de` -6, `do` -7, `ee` -5,
`eo` 8, `mon` -2), hand runs in the sign-off environment.

| Condition | Where `do` balances |
|---|---|
| End of the search, `cal`, every slicer dithering near balance | between codes -7 and -8 |
| New transient in `cal`, the other four at their trims and deciding 0 | code -10 to -11 |
| Residual ramp, normal mode, the other four deciding 1 at `do`'s crossing | about 10 mV above the zero, near code -13 |
| Residual ramp after 36 ns more clocking in normal mode | 8.4 mV above the zero |
| Residual ramp with `ee` held at code +31 (always 0) or -31 (always 1) | 6.7 mV or 8.4 mV above the zero |

The CTLE output itself is the same in `cal` and in normal mode, both its mean (-4.63 mV) and its
deviation at each slicer's sampling instant (up to 0.7 mV, equal in both modes to 0.01 mV), so
the input switches are not the cause, and the extra clocking shows that slow settling is not either. Changing `ee`'s code
alone also moved `mon` by 3.3 mV, although `mon` samples 750 ps after `ee`.

## What it means

Each slicer's threshold moves by several mV at ss with the decisions and codes of the others.
The coupling paths still to be separated are kickback onto the CTLE output and the shared
`vbn` of the trim DACs. Until it is reduced, the residual depends on the order in which the
slicers cross on the ramp, and a calibration that trims all five at once lands each one in a
state the lane does not keep.

## With the 10 ps step

The measurements above were made with a 50 ps maximum step (see offset-time-step) and the first CTLE. With a 10 ps step and the stage-1 shunt of ctle-gain-monitor-span, ss sample 3 ends at `do` 0.1 mV (trim +1) and 1.5 mV worst, and no residual of the tt and ss rows exceeds 3.2 mV. Its trims differ from those above by up to 17 codes, so with the added resistor sample 3 is evidently not the same mismatch draw as above. Whether a slicer's threshold still moves with its neighbours by several mV at ss has not been measured again.
