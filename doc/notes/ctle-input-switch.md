# CTLE input switch pole

The series switches that open the CTLE input in `cal` sit at the 1.1 V input common mode. A transmission gate of `pfet_01v8` or `pfet_01v8_lvt` with an `nfet_01v8_lvt` put the switch and first-stage gate pole at 6 to 9 GHz at tt, against the 20 GHz the design needs. The nfet has only about 0.7 V of gate drive at that level and the pfet's own capacitance limits it, so widening either device did not help (a lone pfet of W = 40 um reached about 12 GHz into 35 fF).

We replaced each series switch with a native `nfet_03v3_nvt` (W = 48 um, L = 0.5 um). Its threshold near -0.1 V gives about 65 ohm at 1.1 V, and with the gate at 0 V the device is still well off because its source and drain sit above 0.9 V. The scratch AC run of the CTLE behind a 50 ohm source and termination now puts the pole at 31.6 GHz (tt), 20.7 GHz (ss) and 49.8 GHz (ff).

With the tie switches at W = 1 um, the `cal` isolation from the line to the output at 1 GHz was only -25 dB at ss, because the open switch's overlap capacitance drove a gate held by a weak tie. Tie switches of W = 6 um bring it to -35 dB at ss, -59 dB at tt and -89 dB at ff.
