# Model characterisation: CPU time of the comparator and clock decks

The first characterisation measured the comparators with fourteen copies
(the slicer and the monitor at five trim codes, the monitor at four more
threshold codes and two aperture copies), each with its own DAC, on 40 mV
ramps of 1 mV a decision, all in one deck. The clock deck stepped all 64
interpolator codes with the five slicers and the whole deserialiser hung on
the clocks. At tt the ramp deck had used 290 CPU s and the clock deck
250 CPU s when they were stopped, both unfinished, against about 200 s
planned for the whole corner.

A slicer with its trim DAC costs about 0.3 CPU s a simulated ns at a 10 ps
step, against 0.14 s without the DAC, and the deserialiser about 4 s a ns.
One deck holding ten comparators cost about twice the sum of ten decks of
one. The fixes were:

- The DAC outputs of every code come from one quasi-static transient with
  the comparators' clocks low. The ramps measure only codes -31, 0 and +31
  of each trim and -32 and +31 of the threshold, and every other code is
  interpolated on its DAC output between those codes.
- Each comparator copy is a deck of its own. The ramps take 20 decisions,
  2 mV apart for the trims and 3 mV apart for the threshold, so each
  threshold is known to within 1 or 1.5 mV.
- The clock deck loads each clock with its comparator and latch only. The
  deserialiser sits on buffers of its own behind the converters, so it does
  not load the slicer clocks, and its divider delay comes from a separate
  6.5 ns deck.
- Two ngspice runs go side by side.

The whole characterisation still takes 421, 425 and 464 CPU s at tt, ss and
ff (`signoff sim signoff/saascan.toml model`, schematic), about 4.5 minutes
of wall time each. The clock deck alone is 181 to 221 s of it, for 134 ns of
transient at a 20 ps step.
