# grid_pi: clock edges measured before the clock path settled

The first full sweeps showed single steps near 30 ps at tt and 90 ps at ss, each with a short step beside it, and a duty-cycle error of 139 ps at ss. The edges being measured were caused by bench edges near 1 ns, not after the two settling periods. The path latency spans a full period over the 64 codes (0.8 ns to 1.8 ns at tt, 1.0 ns to 2.0 ns at ss), so a fixed window picked the edge of an earlier bench edge for part of the codes. The input buffer's RC ladder has a slow pole near 0.55 GHz at tt and lower at ss, so those early edges were still tens of ps off, and at ss an edge that follows the bench edge at 2 ns is still about 4 ps from its final time.

The bench now finds the latency of code 0 (the shortest path, on +I) and times every code from the first bench edge after 2 ns over one period starting just below that latency. All 64 edges then follow the same bench edge, and the settling error left at ss moves the delays of neighbouring codes alike instead of appearing as a false step. The duty cycle is taken from that rising edge and the falling edge after it, and the transient runs to 4.7 ns.
