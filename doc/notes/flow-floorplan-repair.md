# Timing repair at the floorplan

The stock flow repairs setup right after the floorplan, before any net is
buffered. The reset synchroniser's output drives about 840 registers there
unbuffered, so every path through it read about 40 ns late at the slow
corner and the repair ran for minutes at a WNS of −42 ns without gaining
anything. `REMOVE_ABC_BUFFERS = 1` skips that step (it removes the
synthesis buffers instead). repair_design after global placement buffers
the high-fanout nets, and timing is repaired after the clock tree is built.
