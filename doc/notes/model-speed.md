# model: speed of the superposition

The first build ran 100,000 UI a CPU second on the hand-made case, a tenth of
the aim. `perf` put most of the time in signed 64-bit modulo (the bit ring
index), in the reference counts of class handles (every access to a
transmitter through the channel copied its handle) and in the `std::deque`
behind SystemVerilog dynamic arrays.

The channel now holds the bits in flight and their launch times in fixed
rings indexed by bit slices, the combined responses in fixed arrays, and the
C++ is compiled with `-O2` instead of Verilator's `-Os`. The quiet head and
tail of each combined response are cut where the dropped parts move the
output by about 1e-4 of the main cursor. With these the same case runs at
450,000 to 670,000 UI a CPU second and a 15 ns pulse at 5 ps samples at about
580,000, on a machine shared with other runs (`lock`, 400,000 UI).
