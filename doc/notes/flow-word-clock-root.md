# clk_word's generated clock and the tree builder

clk_word is made by a flip-flop on clk250 inside the logic, and the
closing help warns that a generated clock on a divider's own output
crashes clock tree synthesis. We therefore buffer the divider's clock
loads in the flow (`flow/word_clock_root.tcl`, run after the floorplan)
and start clk_word on that buffer's output. The SDC falls back to the
divider's output until the buffer exists, so synthesis and the floorplan
read the same file. Three things went wrong on the way there.

- `insert_buffer` adds a number to the names it is given, so the buffer is
  `word_clock_root3` and not `word_clock_root`. The SDC finds it with a
  wildcard.
- With `set_dont_touch` on the buffer, timing-driven global placement
  stopped with RSZ-3006, because repair_design could not buffer the
  divider's net in front of it. Without dont_touch, that same placement
  step begins with `remove_buffers`, which takes the buffer out again. We
  turned timing-driven placement off (`GPL_TIMING_DRIVEN = 0`).
- A `clkbuf_4` as the buffer made TritonCTS skip the net (CTS-0105,
  "already has clock buffer"), so 837 registers hung on one small buffer
  and hold missed by 12 ns. A plain `buf_4` is not in the tree builder's
  buffer list, and the tree is now built below it (98 buffers).
