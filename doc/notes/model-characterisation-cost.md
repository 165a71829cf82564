# Model characterisation: CPU time of the comparator and clock decks

The first characterisation measured the comparators with fourteen copies
(the slicer and the monitor at five trim codes, the monitor at four more
threshold codes and two aperture copies), each with its own DAC, on 40 mV
ramps of 1 mV a decision. The clock deck stepped all 64 interpolator codes
with the five slicers and the whole deserialiser hung on the clocks. At tt
the ramp deck had used 290 CPU s and the clock deck 250 CPU s when they were
stopped, both unfinished, against about 200 s planned for the whole corner.

A slicer with its trim DAC costs about 0.3 CPU s a simulated ns at a 10 ps
step, against 0.14 s without the DAC, and the deserialiser about 4 s a ns.
The fixes were:

- The DAC outputs of every code come from one quasi-static transient with
  the comparators' clocks low, and the ramps measure only codes -31, 0 and
  +31 of each trim and -32 and +31 of the threshold. Every other code is
  interpolated on its DAC output between those codes.
- The ramps take 2 mV a decision over 40 mV, so each threshold is known to
  within 1 mV.
- The clock deck loads each clock with its comparator and latch only. The
  deserialiser sits on buffers of its own behind the converters, so it does
  not load the slicer clocks, and its divider delay comes from a separate
  6.5 ns deck.
