# Setup in the sequencer, the offset calibration and the register port

In the routed flow run of `doc/notes/flow-slow-setup.md` the sequencer
missed setup by 6.78 ns, the offset calibration by 7.11 ns, the register
file by 2.17 ns and the read port `reg_rdata` by 5.60 ns at the slow corner
and 0.89 ns at the fast corner. Each miss had one cause.

- The sequencer compared its 16-bit unit count with SETTLE or TIMEOUT in
  front of the state register, and the new state then reset the counters.
  ABC mapped the compare to 14 `maj3` cells in a row.
- The offset calibration chose how many decisions to take from the
  remaining count, masked and counted them, and added the count to a 16-bit
  total in one cycle. RECORD then compared twice the total with CAL_COUNT
  for all five slicers in front of the search registers.
- The register port decoded `reg_addr` into write enables and a read mux
  straight from the pins. The SDC gives the host 3.2 ns of the 8 ns cycle on
  each side of the port, so a read from pin to pin had 1.6 ns, and a write
  decoder had 4.8 ns less the flip-flop's setup.

## What changed

- `regs`: the address, write data and both strobes are registered as they
  arrive, every write and strobe acts on those registers, and `reg_rdata`
  is a register loaded from the mux. A write lands one edge later than
  before, and the read data of an address appears after the second edge.
  We chose two cycles of read latency over one, because a read register fed
  from the pins keeps the decoder between a pin and a flip-flop, which is
  the path that missed by 2.17 ns in the routed run. Writes and reads pass
  the same input register, so a read right after a write returns the new
  value. The CDR's code load takes its value from the registered write data.
  `doc/interfaces.rst` has the edge-by-edge timing.
- `sequencer`: each state loads SETTLE or TIMEOUT into a down-counter in its
  first cycle (the cycle that `entry` already masks), and a register flags
  the last unit. A wait of N units now lasts 1,024 × N + 2 cycles, one more
  than before, and the value is taken at state entry. The CTLE choice compares
  the two eye areas a nibble at a time into registers. A Yosys SAT proof of
  the nibble form against `a >= b` over all 16-bit pairs passed, and it
  failed when the reference was changed to `a > b`.
- `offset_cal`: every word's masked ones are counted into a register and
  added a cycle later, and a TOTAL state lets the last word land before
  RECORD. The total is kept as 2 × ones − count − 1, which starts at
  `~count`, so the side of one half is the sign bit and an even split is
  all ones. The number of words left, the last-word flag and the take mask
  are registered one word ahead, and the discard wait ends on a registered
  flag. A step takes one cycle more than before.
- `saascan_logic`: `code_change` is registered, so the eye scan hears of a
  CTLE or trim change one cycle after the outputs take it. The scan's
  discard window then ends one cycle later.

The host tasks of `tb/bench_common.svh` and `model/saascan_model_top.sv`
sample `reg_rdata` two edges after the address. Two checks of the logic
bench depend on the port's timing and were moved by the added cycles. The
PRBS case now reads PRBS_BITS_LO first and takes its bit window right after
that read. The trim-write case of the discard test looks three edges after
the write, not one. `tb/offset_cal_tb.sv` prints the ones count from the
balance.

## Figures

Setup slack at the slow corner from `make flow-synth`. These are
synthesised-netlist estimates (no wires, no clock tree), not routed
figures.

| Block | Before (ec81f19) | After |
|---|---|---|
| sequencer | −7.99 ns | +2.23 ns |
| offset_cal | −4.36 ns | +2.03 ns |
| regs | +0.37 ns | +3.07 ns |
| port reg_rdata | −2.20 ns | +3.79 ns |

The same netlist at the fast Liberty (ff, −40 °C, 1.95 V) puts `port
reg_rdata` at +0.27 ns before and +4.35 ns after. The worst paths left in
these blocks are single counters and the balance adder, each alone in its
cycle.

ABC's area recovery stretches every path towards the design's longest, and
the CDR, eye scan and PRBS checker still read about −13 ns in this tree. To
see these blocks without that, a scratch synthesis replaced those three
blocks with registers of their inputs. The same estimate then read −0.88 ns
(sequencer), −1.72 ns (offset_cal), +0.54 ns (regs) and −2.58 ns
(reg_rdata) before, and +2.45, +2.50, +2.99 and +3.79 ns after. The routed
flow has not been run on this change.

`signoff sim signoff/saascan.toml logic` gives 0 failures in 33 cases and
0 unknown outputs after reset, and `tests/test_offset_cal_rtl.py` still
matches `scripts/trim_search.py` step by step in all its cases.
