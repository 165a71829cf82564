# Setup at the slow corner

The logic was written for function, and at the flow's slow corner (ss,
100 °C, 1.60 V Liberty, 5 % derate) most of its clk_word paths are far
longer than the 8 ns period. In the routed run of
`signoff sim signoff/saascan.toml flow` (extracted SPEF) the worst setup
slack is −12.91 ns, and 621 endpoints miss. Grouped by block, from a
session on that run's `6_final.odb` with the slow Liberty alone:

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

At the fast corner only the readback misses (−0.89 ns at `reg_rdata`,
against its 3.2 ns output budget). Hold holds at both corners.

## What was tried

1. The kit's full-adder map (`ADDER_MAP_FILE`) turned every adder into a
   chain of `fa` cells, and the CDR's path from the gearbox to its phase
   register read about 52 ns at the slow corner after placement. With the
   map off (`ADDER_MAP_FILE :=`, as the kit's own gcd does), Yosys keeps
   its Kogge-Stone carry logic, and the same path read 19 ns on the
   synthesised netlist.
2. The CDR's vote sum ran bit by bit over the 16 decisions, a chain of 16
   small adders in front of the loop filter. `cdr_loop` now counts the
   transitions and the early votes with a tree and forms the vote from the
   two counts. A Yosys SAT miter of the old and new vote logic proved them
   equal for every input (and found a difference when the early term was
   inverted on purpose), and the logic bench still passes (0 failures in
   33 cases, 0 unknown outputs after reset).
3. The flow itself cannot close the rest. Its repair after the clock tree
   ended at −12.3 ns with 616 endpoints missing.

## What is left

The remaining paths are single-cycle logic that needs a register in the
middle, and each such register changes the cycle timing that the logic
bench checks, so every block has to be re-verified after it:

- `cdr_loop`: register the vote, or the step, between the vote count and
  the loop filter. The loop then has one more cycle of latency, which the
  lock cases of the logic bench and the model's lock range must confirm.
- `eye_scan`: it takes `cdr_moving` straight from the CDR's next phase, so
  its settle counter sits at the end of the CDR path. A registered
  `moving` (with the scan's discard window one cycle longer) cuts it.
- `prbs_check`: compare and count the 16 bits in two stages.
- `sequencer`: its settle and time-out compares ripple through 14
  majority gates. Precompute the compare one cycle early.
- `offset_cal` and the register readback: register the counts and the
  read mux.
