# rx_bias: bandgap core out of headroom

The first `vref` core was self-biased: two matched NMOS with their sources on the
unit and eight-unit emitters, and a PMOS mirror on top. At tt it settled at
0.72 V instead of 1.2 V (operating point, `header_tt`, 1.8 V).

The cause is the PMOS threshold. A `pfet_01v8` at W = 4 um, L = 1 um needs
about 1.3 V of gate drive for 13 uA, so a diode-connected PMOS, an NMOS in
saturation and an emitter (0.73 V at 27 C, 0.85 V at -40 C) need more than the
1.71 V supply.

We replaced it with an amplifier loop. Two LVT PMOS sources feed equal
resistors on top of the unit emitter and of the PTAT resistor and eight-unit
emitter, and a five-transistor amplifier with its tail on `vbn` holds both
tops equal. The top of the unit branch is `vref` itself, so no output branch is
needed, and every PMOS keeps at least 0.5 V across it at 1.71 V. The grid run
(three corners, -40/27/105 C, 1.71/1.8/1.89 V) now gives 1.191 V to 1.208 V.
