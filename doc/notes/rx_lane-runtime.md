# rx_lane: run time of the transistor lane

The lane bench was planned at about one CPU second a simulated bit. On this
machine the whole lane runs about five times slower, so one corner takes
longer than the ten minutes that were planned.

Two costs were found. Loading the lane deck takes about two minutes, because
the kit's continuous models give every transistor its own copy of the binned
model cards, and ngspice's expansion time grows faster than the device count
(about 2,500 devices in the lane). The transient then costs about 10 to 13 CPU
seconds a simulated nanosecond with a 10 ps maximum step. The lane needs
about eight Newton iterations a time point where each block on its own needs
three or four, and about half of the devices are the static trim and
threshold DACs and the deserialiser's flip-flops. Device bypass and looser
tolerances did not change the time, a 5 ps maximum step doubled it, and a
40 ps step tripled the iterations a point.

To pay the load once, `scripts/lane.py` keeps the lane in one ngspice process
for the calibration runs and the PRBS run and sets the codes between runs by
altering the control sources. The front-end eye that picks the CDR code is a
separate small deck (pads, termination, bias, CTLE and the comparators' input
pairs), which takes about 20 s.
