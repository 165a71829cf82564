# deser: word boundary counted from clk250 slipped at ss

The first statement of the word layout counted clk_d rising edges back from the clk250 rising edge: `d[0]` was the even bit of the seventh rising edge before it. The `deser` bench passed at tt and ff with that rule, but at ss it gave 141 latency errors out of 272 checked bits while the pairing stayed clean. The words themselves were the same as at tt. Only their reference had moved.

clk250 is launched by a clk_d falling edge through the divider flip-flop and three inverters. That delay was 451 ps at tt and 603 ps at ss, so at ss a clk_d rising edge fell between the launching edge and clk250, and the count came out one cycle short.

We now count from the clk_d falling edge that launches clk250, which stays valid for any divider delay under one cycle. The bench prints that delay as `clk250_delay_ps`, and the tests in `tests/test_deser.py` read synthetic words with 0.3, 0.65 and 0.95 ns of divider delay. Reading the same ss waveforms again with the new rule gave no latency or pairing error.
