# rx_lane: run time of the transistor lane

The lane bench was planned at about one CPU second a simulated bit. The
first lane took about five, so one corner took about 32 minutes: two to
load the deck, five for the six calibration runs and 24 for 154 ns of PRBS.

## Where the time goes

We profiled a 20 ns transient of the lane deck at tt with ngspice's
`rusage all` (fixed codes, long channel, 10 ps maximum step).

| Part | Default solver | KLU |
|---|---|---|
| Subcircuit and parameter expansion | 120 s | 119 s |
| Transient, of which device evaluation | 248 s, 150 s | 190 s, 144 s |
| Matrix factor and solve | 78 s | 24 s |
| Accepted time points | 2,880 | 2,869 |
| Newton iterations a time point | 4.1 | 3.9 |
| Peak memory | 2,100 MB | 2,100 MB |

Loading is slow because the kit's continuous models give every transistor
its own copy of all the binned model cards, and the same copies hold about
2 GB before the first time point. The transient is dominated by device
evaluation (about 13 ms an iteration for the lane's 2,100 transistors, of
which the deserialiser holds 920 and the five trim DACs 490). Two costs were
ours to remove:

- The sparse solver. With `.options klu` the factor and solve time falls by
  a factor of three.
- Breakpoints. Every corner of a PULSE or PWL source is a breakpoint, and
  ngspice cuts the next step to a tenth of the gap to the following one.
  The bench clocks and the three transmitters put about 20 corners in every
  nanosecond, so only 1,581 of the 2,869 points ran at the 10 ps limit.
  The bench clocks are now clipped sines with the same 40 ps edges (10 to
  90 %), and the transmitters are B sources with `pwl(time, ...)`, which
  sets no breakpoint. The same 20 ns then took 2,144 points and 9,014
  iterations instead of 2,869 and 11,296.

Device bypass and looser tolerances did not change the time, a 5 ps maximum
step doubled it, and a 40 ps step tripled the iterations a point. The 10 ps
step stays because the comparators decide within about 40 ps at ff.

## Checks of the faster deck

KLU was compared with the default solver once, on the same 20 ns at tt with
the same codes. The CTLE output differed by at most 1.7 mV (0.17 mV rms) on
a 300 mV swing, clk_d and clk_e edges by less than 0.02 ps, and every
decision after the data arrived was the same. The only two decisions that
differed were taken before the first bit reached the CTLE, with 0.1 mV at
its output.

The smooth sources were compared with the trapezoids on the same 20 ns, both
with KLU. The CTLE output differed by at most 1.3 mV, the clock edges moved
by 0.75 ps, and every decision was the same.

## The whole lane

`signoff sim signoff/saascan.toml lane --corner tt` with these changes took
2,058 CPU s (34 minutes) on a machine shared with other runs. The front-end
eye took 131 s, loading the lane 133 s and the six calibration runs 247 CPU
s. The PRBS run of 203 ns, which now carries the 41 ns roam walk and the
words that follow it, took 1,544 CPU s for 404 simulated bits, or 3.8 CPU s
a bit at 102 time points a nanosecond, close to the floor that the 10 ps
step sets. The bench prints this as `cpu_s_per_bit`, with `cpu_s_total` and
`peak_memory_mb` (2,142 MB). The rest of the cost is device evaluation,
about 4 Newton iterations at every time point, which neither the solver nor
the sources can reduce.

The other corners ran alike (signoff sim with `--corner ss` and
`--corner ff`, and `lane_short` at tt). With `--codes model` the lane skips
the front end and the calibration runs but pays about 440 CPU s for the
block characterisation that the model needs.

| Run | PRBS CPU s a bit | Bench CPU s | Peak memory |
|---|---|---|---|
| lane, tt | 3.82 | 2,058 | 2,142 MB |
| lane, ss | 3.50 | 1,869 | 2,152 MB |
| lane, ff | 3.95 | 2,345 | 2,153 MB |
| lane_short, tt | 3.76 | 2,052 | 2,136 MB |
| lane at tt with `--codes model` (direct run) | 3.51 | 1,996 | 2,146 MB |

At ff each calibration run costs about 88 s against 40 s at tt, because its
operating point needs source stepping (see rx_lane-ff-operating-point).

## Memory

A `tran` with no `save` line keeps every node vector, and the held-open lane
grew to about 3 GB. The lane now saves only the nets it reads. Its peak is
then set by the model cards above, about 2.1 GB, which we cannot reduce
without touching the kit's models.

To pay the load once, `scripts/lane.py` keeps the lane in one ngspice
session for the calibration runs and the PRBS run and sets the codes between
runs by altering the control sources. The front-end eye that picks the CDR
code is a separate small deck (`spice/front_end.spice` with its clocks held
low).
