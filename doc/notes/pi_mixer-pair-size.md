# pi_mixer: uneven steps from small mixer pairs

With W = 6 um pairs the first steps of a quadrant were 24 ps and the middle ones about 13 ps at tt. A pair small enough to stay linear over the near-sine input has a transconductance that grows with the square root of its tail current, so the trailing pair's weight rose faster than its share of the sixteen units.

The pairs are now W = 20 um, L = 0.15 um, so every pair down to a single unit switches almost fully over the input swing and carries its tail current in proportion to its weight. A 98 fF MIM capacitor across the summing node keeps the sum near-sinusoidal (30 dB or more of third-harmonic rejection at tt). The tt sweep then showed steps from about 10 ps to 19 ps, falling steadily across each quadrant.
