# Setup at the slow corner

The logic was written for function, and at the flow's slow corner (ss,
100 °C, 1.60 V Liberty, 5 % derate) most of its clk_word paths were far
longer than the 8 ns period. In the routed run of
`signoff sim signoff/saascan.toml flow` (extracted SPEF) at e9d771a the
worst setup slack was −12.91 ns, and 621 endpoints missed:

| Block | Endpoints missing | Worst slack (ns) |
|---|---|---|
| prbs_check | 61 | −12.91 |
| eye_scan | 131 | −12.66 |
| cdr_loop | 58 | −12.35 |
| offset_cal | 128 | −7.11 |
| sequencer | 36 | −6.78 |
| reg_rdata (readback to the port) | 16 | −5.60 |
| regs | 139 | −2.17 |
| gearbox (deserialiser word into the pair) | 17 | −0.11 |
| analog code outputs | 4 | −0.12 |

At the fast corner only the readback missed (−0.89 ns at `reg_rdata`,
against its 3.2 ns output budget).

## Cause

Each block did a word's work in one cycle: 16 bits chained through the
PRBS reference and run counter, the CDR's vote sum, loop filter and phase
in series, wide compares in front of state registers, and a read mux from
the address pins to the data pins. ABC maps for delay only down to the
design's longest path and recovers area everywhere else, so once a few
paths were long, every 12- to 16-bit add or compare became a chain of
`maj3` or `or3` cells at about 0.9 ns each at this corner.

## Fix

Every block now holds at most about one adder or compare a cycle:

- `prbs_check` checks the 16 bits side by side and counts in carry segments
  (`doc/notes/prbs-check-slow-setup.md`);
- `cdr_loop` runs in six stages and `eye_scan` takes `moving`, its targets
  and its settle flag from registers (`doc/notes/logic-cdr-scan-pipeline.md`);
- the sequencer counts down from values loaded at state entry, flags the
  unit's end a cycle ahead and registers its strobes and codes, the offset
  calibration keeps a balance whose sign is the verdict, and the register
  port registers its inputs and its read data, with the two strobes that
  leave it decoded from the pins (`doc/notes/flow-setup-control-logic.md`);
- the gearbox takes its load phase from a twin of the clk_word divider, so
  the divider drives the clock tree alone;
- the flow's repair before routing aims 0.5 ns above zero
  (`SETUP_SLACK_MARGIN`), because it sees estimated wires.

`make flow-synth` gives each block's slack on the synthesised netlist at
the slow corner in about 30 s, which is how the changes were tried; it
reads 1 to 3 ns kinder than the routed result.

## Result

`make flow` (the `flow` bench's script) on the final RTL: setup slack
+0.17 ns at the slow corner and +0.94 ns at the fast corner, hold +0.27 ns
and +0.10 ns, 0 route and 0 antenna violations, 9,193 cells, 984 s of wall
time on 4 cores. The tightest blocks at the slow corner are the gearbox
(+0.17 ns, a clk250 input into the pair register), the register file
(+0.31 ns), the CDR loop and the eye scan (+0.39 ns each). The routed runs
in between read −1.17, −0.14, −0.08 and +0.03 ns as the stages above went
in.

## Attempts before the fix

1. The kit's full-adder map (`ADDER_MAP_FILE`) turned every adder into a
   chain of `fa` cells; with the map off, as the kit's own gcd has it, the
   CDR path read 19 ns instead of 52 ns after placement.
2. The CDR's vote sum became a tree (a Yosys SAT miter proved it equal to
   the bit-by-bit sum).
3. The flow's own repair after the clock tree ended at −12.3 ns with 616
   endpoints missing; it cannot shorten logic.
4. ABC's clock period (`ABC_CLOCK_PERIOD_IN_PS` 2500 and 1500) changed
   nothing: the flow's ABC script sizes for it but does not map for it.
