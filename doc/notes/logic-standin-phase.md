# Stand-in lane lost bits at the code wrap

With a frequency offset the CDR code keeps turning and wraps from 63 to 0.
The logic bench's stand-in lane first took the sampling instant from the
wrapped code, so each wrap moved the clock back by a whole clk_d period and
two bits were sampled twice. The CDR looked locked, but the cases at +300
and -300 ppm counted 213 and 183 PRBS errors in 80,000 bits.

The stand-in now unwraps the code, as the recovered clock does, and both
cases run error-free. The model unwraps its code the same way.
