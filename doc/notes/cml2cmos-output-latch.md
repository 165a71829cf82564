# cml2cmos: duty-cycle error that changed sign across corners

## What failed
Timed in one settled transient, `clk_d` at code 0 was high for 2.2 ps too long at tt, 8.2 ps too short at ss and 6.9 ps too long at ff, and the error moved by about 2 ps more from code to code. That left no margin to the 10 ps row at ss. The interpolator's own output was clean (its differential duty cycle was 50.0 % at every corner), so the error came from the converter and the clock buffer.

## Cause
Each half of the converter makes a single-ended signal from a PMOS mirror and one side of the pair. The mirrored current lags the direct one, so the mirror output `ya` is high 12 to 23 ps too long. The first inverter's trip point, set by its low-threshold pull-up, then turns that into an error on `za` that swings from -23 ps at ff to +11 ps at ss, because the LVT and standard thresholds move differently with process and temperature. The weak cross-coupling at `za` and `zb` could not be made stronger, because it must not overpower the first inverter's minimum pull-down (twice its width stopped the converter toggling properly).

| Duty-cycle error at code 0 (ps) | tt | ss | ff |
|---|---|---|---|
| `ya` | +17.7 | +22.9 | +12.1 |
| `za` | -9.8 | +10.8 | -22.8 |
| `out` (`convd`) | -1.1 | -7.5 | +3.4 |
| `clk_d` | +2.2 | -8.2 | +6.9 |

Wider or narrower first-inverter pull-ups moved all three corners the same way (2.0 um gave +6.4, -2.3 and +10.1 ps), and more converter tail current or a smaller mirror made ss worse.

## Fix
We added a latch of two inverters at `out` and `outb`, half the size of the output inverters (1.2/0.5 um). The two outputs are then held complementary, and since each path's error is the same, the early edge of one output and the late edge of the other meet in the middle. With the latch, `clk_d` at code 0 is high for 0.5 ps too short at tt, 1.9 ps at ss and 2.5 ps at ff (hand runs of the clock path with its real loads, 15 ns, schematic). Over all 64 codes the grid bench's worst `dcd_ps` is 0.94 ps at tt, 3.49 ps at ss and 2.58 ps at ff (`signoff sim signoff/saascan.toml grid`, schematic), and `clk_db` rises within 0.3 ps of half a period after `clk_d` at every corner.
