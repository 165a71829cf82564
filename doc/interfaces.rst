Block interfaces
================

The levels below are fixed so that every block can be designed and tested
on its own. Port orders are those of the subcircuits.

Supplies and bias
-----------------

Every block has ``vdd`` and ``vss``. The slice runs from 1.71 V to 1.89 V.

``vbn`` is one bias voltage shared by every mirror in the slice. It is the
gate of a diode-connected ``nfet_01v8`` with W = 4 um, L = 1 um that carries
50 uA at the typical corner (the reference unit). A block scales its tail
from that unit by W at the same L = 1 um, and never loads ``vbn`` with more
than 1 pF of gate.

``vref`` is the bandgap-derived reference of ``rx_bias``: 1.20 V nominal,
within 3 % over PVT, for gate loads only.

``pd`` powers the bias down when high. The lane ties it low.

Signal levels
-------------

=====================  ===========================================================
Net                    Level
=====================  ===========================================================
pad input              AC-coupled, common mode 1.1 V from ``rx_term``
CTLE output            common mode 1.30 V +-40 mV, linear range +-300 mV differential
DAC outputs            common mode follows 1.30 V through a replica
slicer clocks          full-swing CMOS; a StrongARM evaluates while its clock is high
bench clocks           1 GHz, four phases, 0.8 Vppd differential, common mode 1.2 V, 50 ohm, 40 ps edges
control bits           CMOS levels, 0 or vdd
=====================  ===========================================================

Decisions
---------

A StrongARM holds both outputs high while its clock is low. With its clock
high and ``inp - inn`` above its threshold, ``outn`` falls and ``outp``
stays high, and the other way round below the threshold.

``sr_latch`` is a NAND latch with active-low ``s`` and ``r``. The slicer
ties ``s`` to ``outn`` and ``r`` to ``outp``, so ``q`` is high when the
input was above the threshold.

The trim DAC moves the slicer's threshold. Its code is sign-magnitude:
``b[5]`` is the sign and ``b[4:0]`` the magnitude, about 1.3 mV input
referred a step, so the range is about +-40 mV. A positive code raises the
threshold.

The monitor's threshold DAC is two's complement: ``b[5:0]`` read as a
signed number ``n`` from -32 to +31 puts the monitor's input-referred
threshold at ``n`` times 5.1 mV, after the monitor's trim is found at
``n = 0``. The top code then reaches +158 mV and the bottom -163 mV
nominal, so the +-150 mV span holds with 3 % spread.

Interpolator codes
------------------

A code ``c`` from 0 to 63 is ``16 q + k``. In quadrant ``q`` the leading
pair carries weight ``16 - k`` and the trailing pair weight ``k``. The
mixer's ``wi[15:0]`` is thermometer coded: each bit that is high steers one
unit tail to the I pair, each low bit to the Q pair. ``si`` and ``sq``
invert the I and the Q pair.

=====  ==========  ============  ====  ====
q      leading     trailing      si    sq
=====  ==========  ============  ====  ====
0      +I          +Q            0     0
1      +Q          -I            1     0
2      -I          -Q            1     1
3      -Q          +I            0     1
=====  ==========  ============  ====  ====

A sign bit changes only where its pair carries no weight, so a step of one
code never glitches the clock. The CDR's edge mixer takes the same weights
with its inputs turned by a quadrant (``ip`` from ``qp``, ``in`` from
``qn``, ``qp`` from ``in``, ``qn`` from ``ip``), so the edge clock sits
16 codes (0.5 UI) after the data clock.
