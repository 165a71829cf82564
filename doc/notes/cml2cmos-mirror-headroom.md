# cml2cmos: mirror load left the input pair in triode

The first cut of `cml2cmos` used a standard `pfet_01v8` diode and mirror (W = 2 um, L = 0.15 um) as the load of each NMOS input pair. At 100 uA that diode needs about 1.2 V of source-gate voltage in this PDK, so the diode node sat near 0.6 V while the mixer output, and so the pair's gates, sat at 1.4 to 1.6 V. Both input devices were in triode, the mirror output only moved between 0.5 V and 0.85 V, and the cross-coupled inverters behind it latched. The clock never toggled in the first tt sweep (`scripts/grid_pi.py` run by hand, `clk_d` high for 70 ps a period).

The diode and mirror are now `pfet_01v8_lvt` with W = 16 um, L = 0.35 um. They need about 0.6 V at 100 uA, which keeps the diode node near 1.2 V and the input pair saturated over the mixer's output range at every corner.
