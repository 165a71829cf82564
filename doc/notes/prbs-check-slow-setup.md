# prbs_check at the slow corner

The first checker ran the 16 bits of a word one after another through the
reference register, the error count and the run counter, and added the count
to the 32-bit counters in the same cycle. In the routed flow run this was the
design's worst path at the slow corner (−12.91 ns, see
[flow-slow-setup.md](flow-slow-setup.md)). On the synthesised netlist
(`make flow-synth`, slow Liberty, fanout buffered, no wires or clock tree)
it read −12.38 ns, from `reference[1]` to `run[1]` in 19.9 ns.

## What was restructured

- The word is registered on entry. The gearbox's word feeds most of the
  logic, and behind its buffers it arrived about 1.2 ns later than a local
  register does.
- Out of sync, each expected bit is the XOR of two earlier received bits (of
  the word or the reference), so all 16 are formed side by side. The run
  counter became a count of clean words, because a run broken inside a word
  leaves fewer than 16 bits and the run first reaches 64 at the end of the
  fourth clean word after it. Only the register before the word needs the
  zero check, because bits that obey the polynomial never step a non-zero
  register to zero.
- In sync, the next word's expected bits are computed from the new reference
  and held in a register (`predicted`), so the compare starts from a flop.
- "Eight or more errors" is counted in thermometer code, merged pair by pair.
  The binary count of the same word is summed in fours and completed a cycle
  later, off the sync path.
- The counters are split into segments (error count 6, 13 and 13 bits, bit
  count 12 and 16 bits) that take the carry of the segment below a cycle
  later, with the lower segments delayed to match. The clear is delayed with
  them.

The design's longest paths (`eye_scan`, `cdr_loop`) still need about 22 ns.
ABC recovers area up to that delay, so it maps adders as ripple chains and
wide ORs onto weak `or4_1` cells. Each path of the
checker was therefore judged by its slowest (ripple) form. A single 32-bit add
one cycle after the word became a 27-bit ripple (8.7 ns), which is why the
counters are segmented.

## Figures

Synthesised-netlist estimates from `make flow-synth` (and
`SHOW=prbs_check make flow-synth` for the path), worst setup slack of the
`prbs_check` registers at the slow corner. The other blocks were unchanged,
so ABC's area recovery stretched the checker's paths as far as it could in
every row.

| Step | Slack (ns) | Worst path |
|---|---|---|
| first checker | −12.38 | `reference` to `run`, 19.9 ns |
| bits side by side, one 32-bit add a cycle later | −1.23 | `error_count[0]` to `error_count[31]`, 8.7 ns |
| `predicted` register, thermometer drop, counters in halves | +0.99 | binary count of the word, 6.5 ns |
| count summed in fours first | +1.27 | 16-bit low half of the error count, 6.2 ns |
| error count in three segments | +1.55 | gearbox word through its buffers to `sync`, 6.1 ns |
| word registered on entry | +2.45 | `word` to `sync`, 5.2 ns |
| thermometer count rewritten for Icarus | +1.77 | `word` through the per-bit zero checks to `clean_words`, 5.7 ns |
| zero check at the start of the word only (as built) | +2.67 | `word` to `sync`, 5.0 ns |

The checker went from 104 to 194 flip-flops in the synthesised netlist, and the
netlist's total cell area went from 57,921 to 57,573 um². The routed figure
waits for the flow run after the other blocks are merged.

## Behaviour

`prbs_sync` changes one clk_word cycle later than before and the counters
five cycles later, with the clear delayed by the same five cycles, so a clear
still falls between the same two words (doc/interfaces.rst, PRBS checker).
`tests/test_prbs_check_rtl.py` runs the new checker beside the first one
(`tests/cases/prbs_check_reference.sv`) on 89,106 cycles of PRBS7 and PRBS31
traffic with scattered and heavy errors, bit slips, gaps, clears, mode
changes, zero words and random words, and compares `sync` and both counters
at those lags in every cycle. It also runs 76,000 words with seven errors each,
which must count exactly 532,000 errors (past the segment carries), and three
planted faults in `tests/faults/prbs_check_*.patch`, each of which it must
catch.
