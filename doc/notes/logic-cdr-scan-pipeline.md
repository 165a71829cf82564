# CDR loop and eye scan pipelined for the slow corner

The CDR loop used to close in one `clk_word` cycle: the vote tree, the
integral's add and clamp, the step's add and clamp and the phase add, all in
series. The eye scan took `moving` from the CDR's next phase, so its settle
counter sat at the end of the same path. In `make flow-synth` at ec81f19
(synthesised-netlist estimate at the slow corner) `eye_scan` read −12.51 ns
and `cdr_loop` −11.67 ns.

## What was built

`cdr_loop` now runs in three stages. The first sums the votes of a word as a
signed tree (+1 early, −1 late, so no subtraction follows the tree). The
second forms the step, the proportional term plus the integral clamped to one
code, and adds the integral's increment, which is itself registered a cycle
earlier. The third adds the step to the phase. Both clamps read the sum's top
bits. The step uses the integral before the current word's increment, so the
integral path lags the proportional one by two cycles, which at an integral
gain of 2^-12 changes nothing we could measure. `moving` is the fraction's
carry (or a whole-code step) of the registered step, so it is set in exactly
the cycle before the code changes, and it needs one 12-bit carry, not the
phase sum. A lock window is judged the cycle after it closes, and the verdict
counts the cycle after that.

`eye_scan` takes its roam targets, the next grid point (with each grid's
direction) and the last-word flag from registers. Each word's disagreements
are counted in one cycle and added in the next, and a point is open when the
registered sum and the registered word count are both zero. A point's result
therefore comes one cycle after its last word, and the logic bench's coarse
scan grew from 3,372 to 3,434 cycles. The discard window is unchanged: the
bench still sees counting start 12 cycles after the last code change.

## Loop dynamics

Two more cycles in the loop make the bang-bang dither larger, and two things
broke on the model before the gains were retuned. The runs below use the
model runner with the parameters of one tt characterisation of the `model`
bench, and the bench's own lock, jitter and power-up runs (figures as the
bench computes them).

| Loop | CDR_GAIN | Lock (ppm) | Jitter tolerance (UIpp) | Smallest margin at 0.8 UIpp | Power-up, short channel |
|---|---|---|---|---|---|
| one stage (before) | 0x00A4 | 600 | 0.8 | 25.1 mV | traffic |
| four stages | 0x00A4 | 600 | 0.6 | n/a | no lock (ERROR in LOCK) |
| three stages | 0x00A4 | 600 | 0.7 | −80 mV | traffic |
| three stages | 0x00B4 | 600 | 0.7 (2.4e-12 at 0.8) | 11.4 mV | traffic |
| three stages | 0x00C4 | 600 | 0.8 | 36.6 mV | traffic |
| three stages | 0x00D4 | 600 | 0.8 | 50.0 mV | no lock (ERROR in LOCK) |
| three stages | 0x00B3 | 600 | 1.0 | 61.2 mV | traffic, code dithers ±4 to ±6 |
| four stages | 0x00C4 | 600 | 0.8 | 12.6 mV | traffic |

The rows for three stages and the last row use the lock bound below. The
lower integral gain (shift 12 instead of 10) wins the jitter tolerance back,
so CDR_GAIN was set to reset at 0x00C4. A shift of 13 tracks a persistent vote
bias too slowly to lock in time, and a proportional shift of 3 tolerates more
jitter but dithers over ±4 codes in traffic against ±1 before.

The old lock bound of ±32 summed votes a window was already marginal: on the
model's short channel the window sums of the one-stage loop spread over
about ±50, and the three-stage loop's over about ±90, so lock came only when
four windows in a row happened to fall inside. The bound is now a sixteenth
of the window's transitions (about ±128 for PRBS7). A loop still slewing
towards a frequency offset leaves far more than that, and a line without
transitions still never locks.

`signoff sim signoff/saascan.toml model --corner tt` on the final logic
(model, with the `ctle` extraction) gives a lock range of 600 ppm, a jitter
tolerance of 0.8 UIpp (37.3 mV smallest margin at 0.8 UIpp, −17.8 mV at
0.9) and no wrong CTLE pick, the same as the datasheet's tt figures of 600
ppm and 0.8 UIpp. At ss and ff the same bench gives 600 ppm with 0.7 and
0.8 UIpp, again the datasheet's figures, with no wrong pick. The logic bench
passes all 33 cases.

## Timing

`make flow-synth` on the final logic reads −8.89 ns for `cdr_loop` and
−6.01 ns for `eye_scan` (synthesised-netlist estimates). Those paths are
stretched by ABC's area recovery to the design's longest, `prbs_check` at
−10.79 ns. The worst `cdr_loop` path is now a single 15-bit add and clamp
(the integral), mapped as 14 `maj3` cells in series, and the worst
`eye_scan` path is the 12-bit carry behind `moving` followed by the settle
counter's reload.

To see each block on its own, the same synthesis was run with the block as
the top, a clock of 8 ns, 0.9 ns input delays and the slow Liberty (a
scratch configuration, not part of the flow). Before, `cdr_loop` read
−13.30 ns and `eye_scan` −2.28 ns (`cdr_moving` then being an input). After,
`eye_scan` reads +1.16 ns and `cdr_loop` −0.95 ns, its worst paths the step
stage (the proportional shift, one 20-bit add, the clamp) and the vote tree
(−0.88 ns). In both the path runs through slow `or4_1` and `maj3_1` cells
that no timing repair has sized yet.

The +2.0 ns aimed for in this estimate is not reached. It needs the vote tree
split over two cycles and the shifted proportional term registered, two more
cycles of loop latency. The four-stage row above shows what one such cycle
costs at the current gains (0.8 UIpp with 12.6 mV margin left).

## Six stages

The routed flow (`signoff sim signoff/saascan.toml flow`, extracted SPEF)
of the three-stage loop missed setup at the slow corner by 1.17 ns, on the
eye scan's settle counter behind the 12-bit carry of `moving`, and by
0.77 ns on the step stage (the proportional shift, the add and the clamp).
Three more stages close both:

- the votes of each quarter of the word are registered before the word's
  sum;
- the scaled proportional term is registered before the step's add;
- the fraction takes the step and registers the code's move (its carry or
  borrow, or a whole-code step), and the code takes that move at the next
  edge. `moving` is now that registered move.

The lock windows are summed in carry-save form and resolved over two cycles
after a window closes, so they add no long path either. A word's votes now
reach the code at the sixth edge. On the model bench, with CDR_GAIN at its
reset value 0x00C4, the lock range stays 600 ppm and the jitter tolerance
reads 0.7 UIpp at tt (0.8 with three stages) and 0.7 UIpp at ss (as
before), with no wrong CTLE pick (`signoff sim signoff/saascan.toml model
--corner tt` and `--corner ss`, schematic with the CTLE extracted). The
specification asks for 0.3 UIpp.

With six stages and the proportional shift of 4, the loop later showed a
limit cycle of ±4 codes at ff, and CDR_GAIN now resets to 0x00C5
(`doc/notes/cdr-limit-cycle.md`).
