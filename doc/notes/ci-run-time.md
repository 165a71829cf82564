# CI run time

## What failed
A clean-clone `.ci/run` of the sign-off took about 102 minutes on 8 cores against the hour
aimed at (spec benches from 10:55 to 12:37, then the planted faults). The benches' own CPU
figures from that run add up to about 600 CPU minutes:

| Bench | CPU minutes, all corners | Longest single job |
|---|---|---|
| offset (10 samples a corner) | 165 | 6 min |
| lane and lane_short | 140 | 35 min |
| kickback | 113 | 52 min (ff) |
| grid | 110 | 31 min |
| model | 25 | 9 min |
| deser, logic, ctle, channel | 20 | 5 min |

## Causes
- The five trim DACs held 490 of the front end's 770 transistors and about three quarters of
  its simulation time (`trim_dac-shared-sign-pair.md`). Every front-end bench paid for them.
- The kickback bench searched its four target slicers one after another in one ngspice
  session, and its rows come last, so for the last 37 minutes of the run only its three jobs
  were left on 8 cores.
- The grid's interpolator half and the lanes are long single jobs that no change here shortens.

## Fixes
- `trim_dac` decodes its sign once (one steering pair for all bits), 35 transistors instead
  of 98, with the same code, ports and step.
- The kickback bench runs each target slicer in its own process and folder, one ngspice thread
  each, so its work spreads over the cores that the other benches free.
- The model characterisation runs up to four of its decks at once instead of two, which
  shortens the model bench that the planted circuit fault repeats after every other check.

Hand runs at tt while other benches ran (schematic): an offset sample takes 117 to 204 s
instead of 300 to 360 s, the kickback bench 7.2 minutes of wall time instead of 31, the grid's
threshold half 365 CPU s instead of 683 (before its steps moved to the CTLE output), and the
lane 1,787 CPU s instead of 2,113 (its PRBS run 1,248 s instead of 1,443, peak memory 1,830 MB
instead of 2,145).

The grid bench had also run its two parts one after the other (47 minutes at ff in the first
run after the changes above), so they now run side by side. Within one sign-off run the model
bench and both lanes read one characterisation a corner (`characterise_shared`, keyed by the
netlist, header, levels and scripts), which the model bench usually makes first. The second
planted circuit fault moved from the deserialiser (about 5 minutes a corner, and its patch
was never netlisted inside the fault run) to the CTLE's long-setting switch, which the `ctle`
bench catches in about a minute a corner.

## Result
A clean-clone `.ci/run` (empty HOME, 8 cores) of the revision with all of these took
56 min 56 s: 48 minutes for the benches, 7 minutes for the three planted faults, the rest for
installing, netlisting and pytest, with 392 CPU minutes in all. Its row values equal those of
the run before it, value for value.

## With the drawn CTLE
Every bench now simulates the CTLE's extraction (241 devices and 398 capacitors where the
schematic had 77 devices), `signoff/ctle.toml` runs its DRC, LVS, extraction, peaking rows and
layout fault first, and the second circuit fault is the bandgap's, caught by the `ctle` bench.
A clean-clone `.ci/run` (empty HOME, 8 cores) took 62 min 3 s: about 1 minute for
`signoff/ctle.toml`, 53 minutes for the benches of `signoff/saascan.toml` and 7 minutes for its
three planted faults, with 437 CPU minutes in all. The lanes cost the most, 3.10 to 3.47 CPU s a
bit against 2.83 to 3.18 on the schematic CTLE. CI still takes twice the 30 minutes aimed at.

## With the flow and the slicer noise bench
The `flow` bench (the logic through the stock OpenROAD flow on 4 cores, then one timing session
a corner) and the `slicer_noise` bench joined the sign-off. A clean-clone `.ci/run` of e9d771a
(empty HOME, 8 cores) took 64 min 1 s and exited 0. The flow ran 31 minutes of wall time and
55 minutes of CPU time beside the other benches, so the run grew by only 2 minutes over the one
before it: the lanes got cheaper in the same change (2.25 to 2.76 CPU s a bit) and the flow
overlapped them. CI still takes twice the 30 minutes aimed at.

## With the clock-path and bias mismatch benches
The `clock_path`, `clock_quality` (ten mismatch samples a corner) and `bias` benches joined the
sign-off, and the bandgap, `trim_dac`'s servo and `thr_dac`'s units changed. A clean-clone
`.ci/run` of b780655 (empty HOME, 8 cores, nothing else running) took 2 h 45 min and exited 2:
136 minutes for the benches of `signoff/saascan.toml` and 24 minutes for its four planted
faults. The load average stood at 10 to 17 while the three grid runs, the four lanes, the model
characterisation and the flow ran side by side, because the grid, kickback, characterisation
and flow commands each start more than one process.

The one item that failed the run was the `grid` bench at ff: its threshold half had finished
1,018 of its 1,180 ngspice sessions when the bench reached its 60 minutes, and every grid row
lost its ff value. In the same run the grid took 56 minutes at tt (threshold half 2,570 CPU s)
and 38 minutes at ss (1,601 CPU s), and `clock_path` took 22 to 23 minutes of its 30. The other
misses of the run are the seven mismatch rows already in `signoff/pending`, with the same
figures as the run of 7434b3a.

The fix is `patience = 2` in `signoff/saascan.toml`, which doubles every time-out. No bench's
work changed: each stays bounded by its codes, bits and samples, and a time-out still fails.

## Inside CI's 120 minutes
A second clean-clone `.ci/run`, of 74caf3b (the same benches with `patience = 2`), ran its
benches in 135 minutes with every bench inside its time-out, and was still in its fault stage
when it was stopped; the sign-off run of the same revision in CI did not finish inside CI's
7,200 s. Its misses were the seven rows then in `signoff/pending`, with the figures quoted
there. A clean-clone run of 7434b3a, with the same benches, had taken 82 minutes on the machine of
an earlier session. On the machine of these two runs, eight copies of one 2.1 ns front-end
transient side by side took 27.5 s each against 16.6 s for one alone, so its eight cores do
about 4.8 times the work of one.

Where the time went:
- `clock_quality`: 30 mismatch runs; one alone at tt took 7 min 1 s of CPU, and in the run they
  filled the last 45 minutes of the benches. All five of its rows were unmet.
- `grid`: 67, 53 and 80 CPU minutes at tt, ss and ff as the run counted them, of which the
  threshold half took 45, 30 and 55 in one ngspice session; at ff it ran 78 minutes of wall time,
  the longest job of the run.
- The fault stage: 24 minutes of wall time, nearly all of it the planted fault's `clock_path`
  runs at three corners in two slots, about 12 minutes each for a 552 ns transient.

Changes, none of which moves a limit, a corner, a sample count of a row left in CI, or a circuit:
- The ten-sample clock run leaves CI for `make clock-mismatch`
  (`mismatch/saascan_clock_mismatch.toml`), as the threshold half's mismatch run already had,
  following the specification's rule that longer sweeps are make targets whose results are
  recorded, failures too. Its five rows were unmet in every run that made them; they stand in
  `signoff/pending` under `clock_mismatch_` keys with the figures of those runs. CI keeps its
  mismatch runs of the offset (ten samples a corner) and of the bias (ten samples at every
  corner and end).
- `clock_path` splits into two benches that run side by side: `clock_path` (the monitor's walk
  with the CDR held) and `clock_lag` (both interpolators together round the circle, 296 ns, the
  transient `clock_quality` runs). The walk itself runs as two halves of 32 codes side by side,
  each from 40 periods settled on the code before its first step, so the planted fault that
  this bench catches takes half as long at each corner. At tt the halves moved clk_d 0.226 ps
  settled and 0.428 ps on a first edge, in 4 min 19 s (`signoff sim signoff/saascan.toml
  clock_path --corner tt`, schematic). The walk now starts after its own 40 periods at
  code 8 rather than after the circle, which ends at code 8 too. At tt the walk alone, in one
  run, moved clk_d
  0.239 ps settled and 0.441 ps on a first edge, against 0.200 and 0.413 ps after the circle in
  the run of 74caf3b (`signoff sim signoff/saascan.toml clock_path --corner tt`, schematic); the
  circle alone gave clk_m 3.635 to 4.336 ps after clk_d, the figures of that run.
- The grid's threshold walk runs each side of code 0 in its own ngspice session, side by side;
  both locate code 0 alike and must agree within the search's resolution. At tt the split walk
  wrote a `grid_threshold.csv` equal, value for value, to the one of the run of 74caf3b (CTLE
  extracted, the rest schematic), in
  21 minutes of wall time beside twelve other ngspice runs (2,430 CPU s).
- `benches/bias.sp` uses KLU: one nominal run at tt took 24.6 s against 43.2 s, with vref, both
  common modes, the DAC levels and the tail headroom equal to five digits and the start-up time
  7.05 us against 7.08 us (`signoff sim signoff/saascan.toml bias --corner tt --samples 0`, and
  its deck again with KLU; schematic, CTLE extracted). With KLU, `signoff sim ... bias --corner
  ff` gave all 160 values of the 40 mismatch runs equal, to the printed digits, to those of the
  run of 74caf3b.
- The bias rows move to the end of the project's rows, so their 120 short runs are started
  after the long benches and fill the cores at the end.
- The `kickback` bench runs on `de` alone in CI, the slicer whose shift the row
  `kickback_data_shift` holds; the other three slicers' searches printed figures that no row
  holds, and run in `make kickback-all` (`sweeps/saascan_kickback.toml`). The CTLE's line gain
  that turns line levels into shifts is then fitted to de's runs alone: in the run of d5269a2
  below the row read 1.424, 1.586 and 1.962 mV at tt, ss and ff, against 1.453, 1.514 and
  1.957 mV with all four slicers in the run of 74caf3b (limit 3 mV; schematic, CTLE extracted).
- `make test` builds the model runner first and then runs the unit tests beside the sign-off.

A first clean-clone run with the changes above but the last two (c8dc1e4) was stopped after
82 minutes, with the kickback, clock and bias benches and the fault stage still to run, because
what was left would have taken it to about 115 minutes; the last two changes, and the walk in
halves, followed.

A clean-clone `.ci/run` of d5269a2, with all of the changes above (empty HOME, `shared/` beside
it without write bits, `CI=true`, 8 cores, nothing else running), took 100 min 8 s and exited 0:
86.8 minutes for the benches of `signoff/saascan.toml` (`SIGNOFF OPEN`, 64 of 66 items, the two
misses the pending `bias_ctle_cm_long` and `_short`), 11.4 minutes for its four planted faults
(all caught), `SIGNOFF PASS` for `signoff/ctle.toml`, and 711 unit tests passed beside them. The
grid at ff took 53 minutes (threshold half 3,413 CPU s in two sessions), the lanes about 50, and
the bias bench's 120 runs filled the last 16 minutes of the benches. In the same run the walk in halves moved clk_d at most 0.62 ps settled and 1.18 ps
on a first edge (ss), against 0.54 and 1.10 ps for the walk after the circle in the run of
74caf3b (limit 2 ps; schematic).
