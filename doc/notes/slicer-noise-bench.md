# Slicer noise bench

`python3 scripts/slicer_noise.py` measures the two slicer figures that the model used to take on
trust: the input-referred noise (1.5 mV rms in the model) and the metastability band (0.1 mV
half-width). It simulates one data slicer as `de` sits in the lane, so the figures are
schematic figures.

## Testbench

The slicer (`spice/slicer.spice`, trim code 0, biased by `rx_bias`) is fed from a Thevenin
copy of the CTLE's output: 400 ohm a side (the stage-2 load, eight 3.2 kohm units in
parallel) at 1.30 V, loaded by the 60 fF route estimate and 40 fF for the other four
comparators' input pairs. Its clock is clk_d from 50 ohm through a `clkbuf`. Its `q` drives the
retiming flip-flop of `spice/deser.spice` (`xrde`), clocked on the inverted clock through a
`clkbuf` of its own, as clk_dsb is, with 3 fF of wire on `q`, `qb` and 6 fF on the flip-flop's
clock. Every transient runs with a 10 ps step, because a comparator decides in all of them.

Simulating the other four comparators instead of their capacitance cost about four times the
CPU time (0.87 against 0.23 CPU s a simulated ns at tt, noise-free), whether they were clocked
or idle, so they are left out.

## Noise

Device noise comes from a `.noise` run (the default solver) of the comparator's input stage:
the tail, the input pair, the trim pair and the drain resets, taken line by line from the
`strongarm` cell in the netlist so that they keep its sizes. The clock is high, the inputs sit
at 1.30 V, the trim pair is driven by `trim_dac` at code 0 with its bias, and the drains `x`
and `y` are held at the middle of their fall after the clock edge, read from the bench's own
noise-free transient (0.95 V at tt, 0.91 V at ss, 1.01 V at ff). The output is the
differential drain current, referred to the input by the transconductance at 10 MHz, and its
density is averaged over 1 to 20 GHz.

That density is applied as two seeded sources in series with the slicer's inputs, each with
half of it: independent Gaussian samples 5 ps apart with straight lines between them, only in
a 400 ps window around each clock edge. The decisions of a transient at fixed input levels
then give the S-curve, and the rms is the sigma of a probit fit (maximum likelihood). A coarse
pass (±3 mV in 13 levels, three times each) places a fine pass (±3 sigma in 13 levels, 16
times each), and the fit takes all 247 decisions. The levels come in a seeded random order and
each run has its own seed, so the figure repeats exactly.

The `.noise` run leaves out:

- the regeneration devices (the cross-coupled pairs) and the output resets, and the kT/C noise
  the resets leave on `x`, `y`, `outp` and `outn` at each clock edge,
- the SR latch, the clock buffer's jitter and the retiming flip-flop,
- the CTLE's and the source resistance's own noise (the 400 ohm source is noiseless in the
  transient), so the figure is the slicer's alone,
- the change of the input pair's noise through the cycle, since one bias stands for the whole
  window,
- flicker noise below 1 GHz, which in the lane is a slow wander of the threshold that the
  offset calibration partly takes out.

The CTLE's own output noise is taken from a second `.noise` run of the whole front end (the
pads, termination, bias, the extracted CTLE in its long setting and the five slicers in reset),
driven from 50 ohm a side through the board's coupling capacitors. Its differential output
noise from 1 MHz to 20 GHz, most of it between 1 and 10 GHz where the CTLE peaks, is added to
the slicer's rms in quadrature. The model's 1.5 mV is the only noise in the model, so it must
cover both. Adding them in quadrature leaves the comparator's window out of the CTLE's share,
which makes the sum a little high.

Straight lines between samples 5 ps apart leave the injected density 2 % low at 10 GHz and
6 % low at 20 GHz. The noise bandwidth that the comparator's window gives is 14 to 17 GHz
(sigma squared over the density at ss and tt), so the figure is a few per cent low on this count
(see slicer-noise-sample-spacing).

## Metastability

The lane retimes `de` on clk_d falling (`xrde` in `spice/deser.spice`), so a data decision
must reach the flip-flop's input a setup time before an edge that comes 500 ps after the
slicer's clock edge. `do` has the same 500 ps to clk_d rising, and the edge slicers have
750 ps. In the bench the retiming edge reaches the flip-flop 486 to 490 ps after the
slicer's clock pin crosses half supply.

The bench first finds the threshold to a fraction of a microvolt by bisection, once after a
cycle at -10 mV (threshold from below) and once after +10 mV (from above), because the latch
holds the previous decision. It then steps 1 mV, 300, 100, 30, 10, 3 and 1 uV to either side
of each threshold, each step after a cycle at -10 or +10 mV, and reads what the retiming
flip-flop took. The half-width is the smallest step at and above which the flip-flop took
every decision right. A step that keeps the decision in the latch counts too, since `q` may
glitch while the comparator resolves.

A decision that takes `q` high slows by 21 to 35 ps for each factor of e less input, as a
regenerative latch should. One that takes `q` low hardly slows near the threshold from above
(226 to 292 ps at ss between 1 mV and 1 uV), and it was still taken on time at every step.

## Results

`signoff sim signoff/saascan.toml slicer_noise --corner X`, the slicer schematic and the CTLE
extracted (capacitance only):

| Corner | Slicer noise rms | Input density | CTLE output noise | Both | Half-width | Slowest decision taken | Retiming edge | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0.588 mV | 4.53 nV/√Hz | 0.746 mV | 0.949 mV | ≤ 1 uV (every step taken) | 358 ps | 488 ps | 190 s |
| ss | 0.685 mV | 5.80 nV/√Hz | 0.879 mV | 1.115 mV | 3 uV (the 1 uV step from below missed) | 471 ps | 486 ps | 161 s |
| ff | 0.504 mV | 3.80 nV/√Hz | 0.597 mV | 0.781 mV | ≤ 1 uV (every step taken) | 292 ps | 490 ps | 170 s |

Every figure stays under what the model assumes, so the model keeps 1.5 mV and 0.1 mV as
bounds. A run takes about 110 to 135 s of wall time on two threads.
