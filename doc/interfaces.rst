Block interfaces
================

The levels below are fixed so that every block can be designed and tested
on its own. Port orders are those of the subcircuits.

Supplies and bias
-----------------

Every block has ``vdd`` and ``vss``. The slice runs from 1.71 V to 1.89 V.

``vbn`` biases the CTLE, the DACs and the termination buffer. It is the
gate of a diode-connected ``nfet_01v8`` with W = 4 um, L = 1 um that carries
50 uA at the typical corner (the reference unit). A block scales its tail
from that unit by W at the same L = 1 um, and never loads ``vbn`` with more
than 1 pF of gate.

``vbnc`` is the same unit on a mirror branch of its own, and biases the
clock path (``clk_inbuf``, the mixers and ``cml2cmos``). The mixers' code
steps and the clock ripple then stay off ``vbn``. With the clocks running,
the ``grid`` bench prints the ripple on both lines and on the CTLE tail
current. ``rx_bias`` has the ports ``vbn vref pd vdd vss vbnc``.

``vref`` is the bandgap-derived reference of ``rx_bias``: 1.197 V nominal
(tt, 1.8 V, 27 C), within 3 % over PVT and mismatch, for gate loads only.
The ``bias`` bench holds it there under ten mismatch samples at both supply
and temperature ends of every corner.

``pd`` powers the bias down when high. The lane ties it low.

Signal levels
-------------

=====================  ===========================================================
Net                    Level
=====================  ===========================================================
pad input              AC-coupled, common mode 1.1 V from ``rx_term``
CTLE output            common mode 1.30 V +-40 mV, linear range +-300 mV differential
DAC outputs            common mode held near 1.30 V by each DAC's own servo (see below)
slicer clocks          full-swing CMOS; a StrongARM evaluates while its clock is high
bench clocks           1 GHz, four phases, Q lags I by a quarter period (250 ps),
                       0.8 Vppd differential, common mode 1.2 V, 50 ohm, 40 ps edges
control bits           CMOS levels, 0 or vdd
=====================  ===========================================================

Decisions
---------

A StrongARM holds both outputs high while its clock is low. With its clock
high and ``inp - inn`` above its threshold, ``outn`` falls and ``outp``
stays high, and the other way round below the threshold.

``sr_latch`` is an SR latch with active-low ``s`` and ``r``, each buffered
by one inverter. The slicer ties ``s`` to ``outn`` and ``r`` to ``outp``,
so ``q`` is high when the input was above the threshold.

Both DACs follow the CTLE's output level. Each servoes its outputs to 13/12
of ``vref``, the level that the CTLE's own servo aims at. ``thr_dac`` does it
with its reference string and a regulator on its loads. ``trim_dac`` senses
its output level through a divider at 12/13 and drives its shunt device from
an error amplifier against ``vref``, so it has the ports
``b[5:0] outp outn vbn vref vdd vss``, and ``slicer`` passes ``vref`` on
after ``vbn``. The ``ctle`` bench prints both at code zero with the CTLE
output beside them (DACs schematic, CTLE extracted,
``signoff sim signoff/saascan.toml ctle --corner tt,ss,ff`` at revision
1709f96):

======  ==============  ==============  ================
Corner  ``trim_dac``    ``thr_dac``     CTLE output
======  ==============  ==============  ================
tt      1.291 V         1.290 V         1.308 V
ss      1.284 V         1.280 V         1.293 V
ff      1.289 V         1.291 V         1.296 V
======  ==============  ==============  ================

The CTLE sits above the DACs because its servo has an offset of its own, 0 to
15 mV depending mostly on temperature (``doc/notes/ctle-servo-offset-temperature.md``).

At code zero every bit of ``trim_dac`` is sunk from the top of its loads. A
code step moves the bits' current into one load, and the output common mode
dips by up to about 75 mV before the error amplifier restores it within about
0.5 us (a step of 24 units in a transient of the DAC alone, schematic). The
settled common mode no longer depends on the code.

The auxiliary pairs are wired crosswise, so a positive ``auxp - auxn`` or
``thrp - thrn`` raises the threshold, and both DACs drive ``outp`` above
``outn`` for a positive code. The trim pair has a quarter of the input
pair's width. The threshold pair is a copy of the input pair, so the
comparator balances where ``inp - inn`` equals ``thrp - thrn``.

The trim DAC moves the slicer's threshold. Its code is sign-magnitude:
``b[5]`` is the sign and ``b[4:0]`` the magnitude, about 1.3 mV input
referred a step, so the range is about +-40 mV. A positive code raises the
threshold.

``thr_dac`` has the ports ``b[5:0] outp outn vbn vref vdd vss``. Its
code is two's complement: ``b[5:0]`` read as a signed number ``n`` from
-32 to +31 moves the monitor's threshold by ``n`` steps from code 0, and
the monitor's trim is found at ``n = 0``. The DAC's load units are 23.8 um
long, which centres the monitor's step near 5.4 mV so that the span clears
150 mV at the drawn CTLE's output. Read at that output, with every slicer
clocked, the monitor's step is 5.05 to 5.42 mV at tt, and the span is
-167.3 to +162.8 mV; at ss the step is 4.80 to 5.38 mV and at ff 5.31 to
5.73 mV (the ``grid`` bench of the clean-clone CI run of d5269a2, which
measures every code at each corner, with the CTLE extracted and the rest
schematic). After a code change the DAC settles to 0.1 LSB within 21.6 ns
at ss, so a scan waits that long before it counts.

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
``qn``, ``qp`` from ``in``, ``qn`` from ``ip``). With Q lagging I by a
quarter period, as the bench clocks give it, this puts the edge clock 16
codes (0.5 UI) after the data clock.

Deserialiser latencies
----------------------

The deserialiser moves every stream into the clk_d rising domain, shifts
it through four flip-flops and loads all twenty bits at once. A two-stage
Johnson counter on clk_d falling divides by four. Its first output loads
the word, and clk250 is that output inverted, so the outputs change two
clk_d cycles before and two cycles after every clk250 rising edge. The
counter has no reset, so the word boundary falls on any of the four clk_d
cycles after power-up. The latencies below hold for every boundary.

A stream bit of cycle ``n`` is the one decided in clk_d cycle ``n``: ``de``
at clk_d rising edge ``n``, ``ee`` a quarter period later, ``do`` half a
period later and ``eo`` three quarters later. The monitor bit of cycle
``n`` is the one taken at ``clk_m`` for roam ``m``, which shadows the
``de`` bit of cycle ``n`` for any ``m`` from -16 to +16.

======  ==============================================  ==========================
Stream  Retimed at                                      First shift stage
======  ==============================================  ==========================
de      clk_d falling, cycle ``n``                      clk_d rising ``n + 1``
do      (first shift stage)                             clk_d rising ``n + 1``
ee      (first shift stage)                             clk_d rising ``n + 1``
eo      clk_d falling, cycle ``n + 1``                  clk_d rising ``n + 2``
mon     clk_e falling, cycle ``n``, then clk_d falling  clk_d rising ``n + 2``
======  ==============================================  ==========================

Each retiming edge comes at least 250 ps after the stream's latest change
(250 ps clock-to-Q for the data slicers, 450 ps for the monitor at roam
+16). At roam -16 the monitor decides on the very clk_e falling edge that
retimes its previous bit, so that bit is held by the monitor's least
clock-to-Q (about 60 ps) against the flip-flop's hold time.

Word layout
~~~~~~~~~~~

Call ``n0`` the cycle whose ``de`` bit sits in ``d[0]``. Every clk250
rising edge follows a clk_d falling edge by the divider delay ``t_div``.
The word that the logic takes at that clk250 edge has ``d[0]`` from the
seventh clk_d rising edge before that falling edge. Note that ``t_div`` is
more than half a cycle at ss, so the count must start from the falling
edge and not from clk250 itself. Index 0 is the oldest bit of each output,
and ``i`` runs from 0 to 3.

===========  ======  ==============  ==========================
Bit          Stream  Cycle           Latency to clk250 rising
===========  ======  ==============  ==========================
``d[2i]``    de      ``n0 + i``      6.5 - i cycles + ``t_div``
``d[2i+1]``  do      ``n0 + i``      6 - i cycles + ``t_div``
``e[2i]``    eo      ``n0 + i - 1``  6.75 - i cycles + ``t_div``
``e[2i+1]``  ee      ``n0 + i``      6.25 - i cycles + ``t_div``
``m[i]``     mon     ``n0 + i - 1``  7.5 - i cycles + ``t_div``
===========  ======  ==============  ==========================

Latency runs from the decision (for ``mon``, from the clk_d rising edge of
the ``de`` bit it shadows) to the clk250 rising edge. ``t_div`` is under
one cycle at every corner, and the ``deser`` bench prints it as
``clk250_delay_ps``. So ``d`` and ``e`` are each in time order, and ``e[k]`` is the edge
sample just before ``d[k]`` (``e[0]`` lies between ``d[7]`` of the previous
word and ``d[0]``). The monitor lags ``de`` by exactly one cycle.

Pairing rule
~~~~~~~~~~~~

Monitor bit ``m[i]`` belongs beside the ``de`` bit of cycle
``n0 + i - 1``:

=========  =====================================
Monitor    Its own even data bit
=========  =====================================
``m[0]``   ``d[6]`` of the previous word
``m[1]``   ``d[0]`` of the same word
``m[2]``   ``d[2]`` of the same word
``m[3]``   ``d[4]`` of the same word
=========  =====================================

The gearbox therefore keeps ``d[6]`` of every word for the next word's
``m[0]``. For example, if the word with ``n0 = 10`` carries
``d = 1,1,0,1,0,0,1,0`` (``d[0]`` first), its ``d[6] = 1`` is the even bit
of cycle 13, and the next word (``n0 = 14``) must show ``m[0] = 1`` when
the monitor agrees with the data. Comparing ``m[i]`` with ``d[2i]`` would
set every monitor bit beside the even bit one cycle later, which disagrees
on about half the bits of a PRBS.

Loads
~~~~~

=========  ====================================  ===========================
Pin        Load inside the deserialiser          Note
=========  ====================================  ===========================
clk_d      20 flip-flop clock pins, 15 fF wire   shift registers
clk_db     5 flip-flop clock pins, 6 fF wire     retiming and divider
clk_eb     1 flip-flop clock pin, 3 fF wire      monitor retiming
clk_e      none                                  kept for the port order
=========  ====================================  ===========================

These pins are driven by the deserialiser's own clock branch in
``pi_cdr`` (``clk_ds``, ``clk_dsb``, ``clk_es``, ``clk_esb``), four
``clkbuf`` copies behind the same converters as the slicer clocks. The
four slicer clocks then each carry one slicer, and the edge clock sits
250 ps after the data clock as built. ``pi_mon`` carries two dummy
buffers so that its converter sees the same load.

Each interpolator has its own ``clk_inbuf`` pair inside it, and both pairs
hang in parallel on the clock pins (``ckip``, ``ckin``, ``ckqp``, ``ckqn``),
so the monitor's code never changes the load on the nets that make clk_d.
``pi_mon`` also carries a dummy edge mixer on its buffers, turned a quadrant
as in ``pi_cdr`` and driven by the monitor's weights, so its buffers carry
the same two mixers and clk_m keeps clk_d's delay at equal codes. The
``clock_lag`` bench holds clk_m after clk_d at equal codes within
+-25 ps, which the monitor's retiming at roam +16 and -16 leaves. The branch runs 10 to
15 ps behind the slicer clock it shadows (``deser`` bench,
``branch_delay_ps``), which the retiming windows above absorb.

A flip-flop clock pin is one inverter of W = 0.84 um (p) and 0.42 um (n).
The ``deser`` bench checks every latency and the pairing above at roam -16,
0 and +16 with both extremes of the slicers' clock-to-Q.

Levels above the cells
----------------------

ngspice leaves every subcircuit port past the hundredth unconnected once a
deck holds a ``.param``, so no level above a cell has more than 100 ports.
``rx_lane`` keeps under that by leaving the CTLE outputs and the edge word
inside, where benches probe them (``v(xlane.ctlep)``, ``v(xlane.e[7])``).

Logic
-----

``saascan_logic`` takes the deserialiser's words at clk250 and runs
everything else at ``clk_word``, which it divides from clk250 by two. The
gearbox pairs two clk250 words into 16 data, 16 edge and 8 monitor bits.
It lines each monitor bit up with its own even data bit by the pairing rule
above, so the eye scan compares ``monitor[i]`` with the even bit of the same
cycle. ``word[0]`` is the oldest bit, and ``word_valid`` is asserted a few
cycles after reset, once the carried even bit is valid. ``rst_n`` is asserted
asynchronously and released through a two-stage synchroniser in each clock
domain.

Every analog code is a registered output of ``clk_word``. The monitor's
interpolator code is the CDR code plus the roam, taken in the same cycle.
The roam walks one code per cycle towards its target, and only in a cycle
where the CDR code does not move, so the monitor code never steps by more
than one.

The CDR loop runs in six ``clk_word`` stages: the votes of each quarter of a
word, the vote sum, the scaled proportional and integral terms, the step and
the integral, the phase's fraction, and the code. A word's votes thus move the
code at the sixth edge after the gearbox presents the word, and ``wc``
follows one edge later. The step takes the integral as it stood before its
latest increment, which at the reset gain is of no consequence. The loop's
``moving`` flag is the registered code step, so it is set in exactly the
cycle before the code changes, and that is the cycle in which the eye scan
holds the roam.

Register port
~~~~~~~~~~~~~

The register port is synchronous to ``clk_word``. The logic takes
``reg_addr``, ``reg_wdata``, ``reg_write`` and ``reg_read`` into registers at
every rising edge and acts on them one cycle later, and ``reg_rdata`` leaves
from a register as well. No gate sits between a port pin and a flip-flop,
because the host keeps 3.2 ns of the 8 ns cycle on each side of the port
(``register_share`` in ``flow/constraint.sdc``). ``reg_read`` is a one-cycle
strobe that goes with a read; only a read of SCAN_RESULT uses it.

A write takes effect at the second rising edge after the host drives it, and
the data of a read appears after the second edge and holds for one cycle.
The example below writes V to a register at address A and reads it back in
the next cycle.

====  ======================================  =====================================  ===============
Edge  Host drives before the edge             Logic at the edge                      ``reg_rdata``
                                                                                     after the edge
====  ======================================  =====================================  ===============
1     ``reg_addr`` A, ``reg_wdata`` V,        takes the write                        earlier data
      ``reg_write`` high
2     ``reg_addr`` A, ``reg_read`` high       writes V into A, takes the read        earlier data
3     the next access, or nothing             loads A into the read data register    V
====  ======================================  =====================================  ===============

Since writes and reads pass the same input register, a read in the cycle
after a write sees the new value, and a read of SCAN_RESULT returns the
count that the read itself releases. A host may start an access every cycle,
and the read data then follows its address two cycles behind. The inputs may
change up to 3.2 ns after a rising edge of ``clk_word``, and ``reg_rdata`` is
valid 3.2 ns before the next one.

Register map
~~~~~~~~~~~~

Fields not listed read as zero, and writes to read-only registers are ignored.

=========  ==============  ======  ======  =====================================================
Address    Name            Access  Reset   Fields
=========  ==============  ======  ======  =====================================================
0x00       CONTROL         rw      0x0000  [0] run, [1] prbs31, [2] scan_free, [3] scan_start,
                                           [4] manual, [5] long, [6] cal, [7] cdr_enable,
                                           [8] prbs_clear
0x01       STATUS          r               [3:0] sequencer state, [4] error, [5] traffic,
                                           [10:6] calibration fail of de, do, ee, eo, mon,
                                           [11] long chosen, [12] scan_ready, [13] scan_done,
                                           [14] prbs_sync
0x02       ERROR_STEP      r               state in which the time-out happened
0x03       CDR_GAIN        rw      0x00C5  [3:0] proportional shift, [7:4] integral shift
0x04       CDR_CODE        rw      0x0000  [5:0] CDR code
0x05       ROAM            rw      0x0000  [5:0] roam, signed, clamped to -16..+16 when used
0x06       THRESHOLD       rw      0x0000  [5:0] monitor threshold code, signed
0x07       TRIM_DE         rw      0x0000  [5:0] trim code, sign-magnitude
0x08       TRIM_DO         rw      0x0000  [5:0]
0x09       TRIM_EE         rw      0x0000  [5:0]
0x0A       TRIM_EO         rw      0x0000  [5:0]
0x0B       TRIM_MON        rw      0x0000  [5:0]
0x0C       SCAN_ROAM       rw      0x1030  [5:0] first roam, [13:8] last roam, signed
0x0D       SCAN_THRESHOLD  rw      0x1C24  [5:0] first threshold, [13:8] last threshold, signed
0x0E       SCAN_STEP       rw      0x0084  [3:0] roam step, [7:4] threshold step
0x0F       SCAN_BITS       rw      0x0100  monitor bits compared at each grid point
0x10       SCAN_RESULT     r               disagreements at the point in SCAN_POINT
0x11       SCAN_POINT      r               [5:0] roam, [13:8] threshold
0x12       EYE_AREA        r               grid points with no disagreement in the last scan
0x13       PRBS_BITS_LO    r               bits checked, [15:0]
0x14       PRBS_BITS_HI    r               bits checked, [31:16]
0x15       PRBS_ERRORS_LO  r               errors counted, [15:0]
0x16       PRBS_ERRORS_HI  r               errors counted, [31:16]
0x17       SETTLE          rw      0x000D  settle time, 1,024 clk_word cycles a unit
0x18       TIMEOUT         rw      0x0010  time-out of every wait, 1,024 clk_word cycles a unit
0x19       DISCARD         rw      0x000C  clk_word cycles discarded after a code change
0x1A       CAL_COUNT       rw      0x00FF  decisions per slicer at each trim step
0x1B       AREA_SHORT      r               eye area in the short setting, CTLE choice
0x1C       AREA_LONG       r               eye area in the long setting, CTLE choice
=========  ==============  ======  ======  =====================================================

CONTROL bits 3 (scan_start) and 8 (prbs_clear) clear themselves and read as
zero. With ``manual`` set the sequencer stays idle and the codes come from
the registers: CDR_CODE (or the CDR loop while ``cdr_enable`` is set), ROAM,
THRESHOLD, the five trims, ``long`` and ``cal``. CDR_CODE always reads the
live code, and a write loads it only in manual mode. The calibration writes
its results into the five TRIM registers, so they read the trims in use.
While it runs, the trim outputs carry its trial codes and ``thr`` is held
at code 0.

A zero step in SCAN_STEP counts as one. The scan visits the roam values from
first to last in steps of the roam step, and at each roam every threshold
from first to last. A value past the last one ends its row. Between roam
columns the roam walks one code a cycle, and the scan starts counting at a
point only after the DISCARD window that follows the last change of roam,
threshold, CTLE setting or trim. A CTLE or trim change reaches the scan a
cycle after the output register takes it, so its window ends one cycle later.
A change while a point is being counted starts that point again. In host-paced mode (``scan_free`` clear) each
point's count is held in SCAN_RESULT with ``scan_ready`` set, and the scan
waits until the host reads SCAN_RESULT with ``reg_read``. In free-running
mode it does not wait. Both modes count the eye area, and ``scan_done`` is set at the end of
the grid. Each grid's direction, the point after the current one and the
test for the end of a row are held in registers, loaded from SCAN_ROAM,
SCAN_THRESHOLD and SCAN_STEP; they follow a write to those registers two
cycles later, so the host writes the grid before it sets ``scan_start``
and leaves it unchanged while a scan runs. Each word's disagreements are counted in one cycle and added in
the next, so a point's result and ``scan_ready`` come one cycle after its
last word. The reset values give the coarse grid that the sequencer scans
(roam -16 to +16 in steps of 4, threshold -28 to +28 in steps of 8, 72
points of 256 bits). That scan takes 3,434 clk_word cycles (27 us) in the
logic bench on the stand-in lane, so TIMEOUT must be at least 4 units.

DISCARD must cover the settling of the slowest code plus the time a decision
takes to reach the counters. The reset value of 12 cycles (96 ns) holds the
output register (8 ns), 40 ns of settling, the deserialiser's worst latency
of 8.5 ns, the gearbox (8 ns) and the counter's own register (8 ns), 72.5 ns
in all, with about 20 ns to spare.

Sequencer
~~~~~~~~~

Setting ``run`` (with ``manual`` clear) starts the power-up sequence from
IDLE. Every wait ends in ERROR after TIMEOUT × 1,024 clk_word cycles, and
ERROR_STEP then holds the state that timed out. Clearing ``run`` returns to
IDLE from any state. A state takes its count of units from SETTLE or TIMEOUT
in its first cycle, so a later write applies from the next state on. A wait
of N units lasts 1,024 × N + 2 cycles from that first cycle. The codes of a
state (``cal``, ``long``, the CDR's enable) and the strobes that start the
calibration, the scan and a new lock count leave the sequencer through
registers, one cycle after the state changes, and no state is left in its
first two cycles.

=====  ============  ==================================================================
State  Name          Action
=====  ============  ==================================================================
0      IDLE          codes held, waits for ``run``
1      SETTLE        waits SETTLE × 1,024 cycles (no time-out)
2      CALIBRATE     offset calibration with the CTLE in ``cal``, short setting
3      LOCK          CDR enabled, waits for lock
4      SHORT_LOCK    short setting, relock
5      SHORT_SCAN    free-running scan of the grid, area kept in AREA_SHORT
6      LONG_LOCK     long setting, relock
7      LONG_SCAN     free-running scan, area kept in AREA_LONG
8      RECALIBRATE   calibration in the chosen setting (long if its area is not smaller)
9      RELOCK        CDR lock in the chosen setting
10     TRAFFIC       sequence done, host scans allowed
11     ERROR         waits for ``run`` to clear
=====  ============  ==================================================================

A slicer that fails calibration sets its fail bit in STATUS, keeps the trim
at the end of its range, and the sequence goes on. The CDR counts as locked
when, over four windows of 256 cycles in a row, the summed Alexander votes
of each window stay within a sixteenth of the window's data transitions
(±128 at the 2,000 or so of PRBS7) and the window held at least 256 of
them. A tighter bound sits inside the loop's own dither: on the model's
short channel the window sums spread over about ±50 votes with a loop of one
stage and ±90 with three (``doc/notes/logic-cdr-scan-pipeline.md``). A steady frequency offset leaves the votes balanced once the
integral path carries it, so the CDR also counts as locked at ±300 ppm (the
logic bench shows it on the stand-in lane and on the model), while a line
without transitions never locks.

PRBS checker
~~~~~~~~~~~~

``prbs_check`` compares every valid word with PRBS7 (b[n] = b[n-6] xor
b[n-7]) or, with ``prbs31`` set, PRBS31 (b[n] = b[n-28] xor b[n-31]), taking
``word[0]`` as the oldest bit. It needs no seed. Out of sync it predicts each
bit from the received bits before it, and it sets ``prbs_sync`` at the end of
the fourth word in a row in which every bit matched its prediction from a
register that was not all zero. That is the first word boundary at which a run
of 64 such bits is complete. In sync the reference runs on by itself, so a
received error counts once and does not spread to the bits after it. Every
word in sync adds 16 to PRBS_BITS and its errors to PRBS_ERRORS. A word with
eight or more errors is still counted, then clears ``prbs_sync`` and the
search starts again, as it does after any change of ``prbs31``. ``prbs_clear``
zeroes both counters.

The word is registered on entry and its 16 bits are checked side by side in
the next cycle. The counters add the result over four more cycles, with the
carry of each counter split into segments, and the clear is delayed with them.
A clear therefore still falls between the same two words, and no word is lost
or counted twice. The delays, in clk_word edges, are:

================================  ============================================
From                              To
================================  ============================================
word on the gearbox output        ``prbs_sync``: 2 edges
word on the gearbox output        PRBS_BITS and PRBS_ERRORS: 6 edges
edge that writes ``prbs_clear``   PRBS_BITS and PRBS_ERRORS cleared: 6 edges
================================  ============================================
