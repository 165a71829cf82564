# Hold from the gearbox's pair register into clk_word

At the fast corner, the first routed attempt showed hold misses of up to
0.35 ns from `gearbox.pair` and `gearbox.pair_loaded` (clk250) to the
clk_word registers that take the pair (`valid`, `fill`, `data`, `edges`,
`monitor`). The clk_word tree starts after the divider and the root
buffer, so it arrives about 1 ns after clk250, and the timer checks hold
against a pair load on every clk250 edge.

The pair register only loads on the clk250 edge where clk_word falls
(its enable is clk_word itself). The next load after the one that a
clk_word rising edge takes comes a whole clk250 period after that edge, so
the SDC moves the hold launch edge by one clk250 period for these
registers (`set_multicycle_path -hold 1`). On the clock-tree database the
worst hold at the fast corner then read +0.10 ns. Setup keeps its single
clk250 period from load to capture.
