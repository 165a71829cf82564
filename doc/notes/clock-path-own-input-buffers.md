# Clock path: each interpolator on input buffers of its own

## What failed

Walking the monitor's code moved clk_d. With the CDR held at code 8 at ff, clk_d moved 6.6 ps settled and 7.6 ps on the first edge after a step, and in the lane's roam walk up to 12.3 ps at tt, 8.3 ps at ss and 24.3 ps at ff on the long channel (`rx_lane-roam-clk_d.md`). The budget holds 15 ps for all interpolator error.

The cause was the mixer's input load. `pi_cdr` and `pi_mon` hung on the same `clk_inbuf` pair, whose outputs are about 1 kohm. A mixer pair whose weight is zero loses most of its gate capacitance, and the Cgd of a pair that carries current passes a Miller current whose phase follows the code. So every monitor code put a different load on `ip`, `in`, `qp` and `qn`, and clk_d moved with it. `vbnc` moved by only 2.5 mV, so the bias line was not the path.

## Fix

Each interpolator now has its own `clk_inbuf` pair inside its subcircuit (`spice/pi_cdr.spice`, `spice/pi_mon.spice`), and both pairs hang in parallel on the clock pins. The subcircuits take `ckip ckin ckqp ckqn` where they took `ip in qp qn`, so every bench that instantiates an interpolator (the lane, the grid, the characterisation, `ctle_load.py` and the new `clock_path` bench) sees the same circuit.

A buffer in series in front of `pi_mon` alone would have done the isolation too, but it delays clk_m against clk_d by its own delay (about 190 ps for a copy of `clk_inbuf`). The monitor could then not reach roam -16 at ss, and at roam +16 its retiming would lose its setup margin.

The first run of the new bench showed that parallel buffers are not yet equal paths. `pi_cdr`'s buffers drive two mixers (data and edge) and `pi_mon`'s drove one, so `pi_mon`'s inputs were faster and clk_m came 7.4 to 14.7 ps early at equal codes at tt. `pi_mon` now carries a dummy edge mixer on its buffers, turned a quadrant as in `pi_cdr` and driven by the monitor's weights, so both pairs carry the same load at equal codes. That costs about 1 mA and left clk_m 3.8 to 4.2 ps late at tt.

| Configuration | pi_cdr | pi_mon | clk_m after clk_d, equal codes |
|---|---|---|---|
| own buffers, one mixer in pi_mon | 6.03 mA | 3.88 mA | -14.7 to -7.4 ps |
| own buffers, dummy edge mixer in pi_mon | 6.03 mA | 4.84 mA | 3.8 to 4.2 ps |

## The clock path bench

`scripts/clock_path.py` runs `benches/clock_path.spice`: both interpolators from the bench's quadrature clocks, the clock path's bias from `rx_bias`, each slicer clock loaded by its comparator and latch, the monitor clock by `strongarm_mon`, and the deserialiser branch by its flip-flop clock pins and wire. After 40 periods of start-up both interpolators step together once round the circle, four periods a code, and then the monitor walks alone once round with the CDR held at code 8. The bench prints clk_d's largest move from its mean while the monitor walks (on the last edge of each step and on the first edge after each step), clk_m after clk_d at equal codes, the data clock's duty-cycle error and the edge spacing. The `clock_quality` bench is the same run without the walk, for the mismatch samples.

The limit on clk_m after clk_d comes from the monitor's retiming. At roam +16 the monitor decides 250 ps after clk_d and is retimed at clk_e falling, 750 ps after clk_d, so its clock-to-Q of up to 450 ps leaves 50 ps, and half of that is kept for the flip-flop's setup. At roam -16 its previous bit is held by its least clock-to-Q of about 60 ps, less the deserialiser branch's 15 ps. Both rows therefore hold the lag within +-25 ps.

The deserialiser bench now runs the same clock path deck with the CDR at code 0 and the monitor at roam -16, 0 and +16 first, and places the monitor's stream at the measured clk_m edge for each roam. It prints the measured lag against the code's own place as `monitor_lag_min_ps` and `monitor_lag_max_ps`.

## Results

The figures below are from `signoff sim signoff/saascan.toml clock_path --corner X` and `signoff sim signoff/saascan.toml deser --corner X` (schematic). The clock path run took about 10 minutes of one core a corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| clk_d move, settled | 0.18 ps | 0.47 ps | 0.14 ps |
| clk_d move, first edge after a step | 0.39 ps | 0.86 ps | 0.26 ps |
| clk_m after clk_d, equal codes | 3.8 to 4.2 ps | 4.5 to 4.8 ps | 3.3 to 3.7 ps |
| Duty-cycle error | 0.56 ps | 5.57 ps | 1.73 ps |
| Edge spacing | 249.6 to 250.3 ps | 248.4 to 255.3 ps | 249.9 to 250.0 ps |
| pi_cdr / pi_mon supply | 6.03 / 4.84 mA | 5.78 / 4.64 mA | 6.12 / 4.88 mA |
| Deserialiser pairing / latency errors | 0 / 0 of 339 | 0 / 0 of 339 | 0 / 0 of 339 |
| Deserialiser, measured monitor lag | 4.5 to 4.6 ps | 4.7 to 5.5 ps | 3.8 to 4.0 ps |

With the fault `tests/faults/circuit_pi_mon_shared_inbuf.patch` applied to a copy, which hangs `pi_mon` back on `pi_cdr`'s buffers, the same run at tt gave 2.46 ps settled and 16.8 ps on the first edge after a step, so the first-edge row catches it.

Under mismatch the clock path does not yet hold. `signoff sim signoff/saascan.toml clock_quality --corner tt --samples 10` (schematic, ten fixed seeds) gave a duty-cycle error of 18.0 to 100.2 ps, edge spacings from 170.2 to 293.7 ps, and clk_m after clk_d at equal codes from -46.0 to +27.4 ps. Every sample misses the duty-cycle row, and the spread comes from the converters' and buffers' matching, which is their own fix. Each miss stands in `signoff/pending`.

In traffic, `signoff sim signoff/saascan.toml lane_short --corner tt` (CTLE extracted, the rest schematic) moved clk_d by 0.34 ps during the roam walk, against 19.8 ps before, with no error in 272 bits. Its energy is 14.24 pJ/bit, of which the clock path takes 9.77 pJ/bit, against 7.18 pJ/bit for the clock path of the long channel's lane at tt before the change. The second buffer pair and the dummy mixer therefore cost about 2.6 pJ/bit, and the 16 pJ/bit stretch row still holds at tt. `signoff sim signoff/saascan.toml grid --corner tt` still meets every row with the new ports (CDR steps 10.85 to 17.27 ps, edge spacing 249.99 to 250.06 ps, duty-cycle error 1.08 ps).
