Design review
=============

The plan was reviewed before design by readers who had no part in it. They
worked concrete cases through it and reported only faults they could show.
A second reading added the cases N1 to N3. Each row gives the failing case,
its severity, the fix in the design and the run or test that covers it. A
row whose covering run is not built yet says so and is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Interpolator inputs with 150 ps edges are faster than the 250 ps
       spacing of I and Q. At weights 8 and 8 the crossing jumps by about
       100 ps, and the end steps fall under 5 ps.
     - major
     - ``clk_inbuf`` has two poles near 1.5 GHz, so each mixer sees a
       near-sine input (10-90 % of at least 250 ps, third harmonic 20 dB
       down).
     - ``grid`` bench: every monitor step including k = 8 of each
       quadrant, the CDR steps, ``inbuf_rise_ps`` and ``inbuf_h3_db``.
   * - R2
     - A threshold DAC of +-160 mV with 5 % spread and 0.14 LSB DNL has a
       worst step of 6.08 mV, over the 6 mV limit.
     - major
     - Span set by resistor and device ratios on ``vref`` (3 % spread),
       DNL at most 0.10 LSB. The nominal step is 5.1 mV (see N3).
     - ``grid`` bench rows for span and step at every corner.
   * - R3
     - With constant-gm tails the CTLE output common mode moves from about
       1.20 V at ss to 1.50 V at ff, away from the level the slicers were
       designed at.
     - major
     - A replica on ``vref`` servos each stage's output common mode to
       1.30 V +-40 mV.
     - ``ctle`` bench prints ``vcm_out_long_v`` and ``vcm_out_short_v`` at
       each corner (project rows).
   * - R4
     - The CTLE's own offset is never trimmed, and trims found before the
       CTLE choice belong to the wrong setting.
     - major
     - In ``cal`` both stages stay biased, series switches open at the
       first stage's gates and the gates go to ``vcm``. Calibration reruns
       after the CTLE choice.
     - ``offset`` bench (CTLE in ``cal`` ahead of five slicers, mismatch).
       The rerun after the CTLE choice is a logic bench case, not built
       yet.
   * - R5
     - Paired within the word, the monitor bit meets the neighbouring even
       bit, disagrees half the time, and every eye area reads zero.
     - blocker
     - The deserialiser hands each stream over with a stated fixed latency
       (the monitor lags ``de`` by one clk_d cycle) and the pairing carries
       the last even bit across words.
     - ``deser`` bench (``pairing_errors`` at roam -16, 0, +16) and the
       lane's ``mon_disagreements``.
   * - R6
     - Sequencer waits overflow a 16-bit time-out, and the board's coupling
       capacitors charge with a time constant near 1 ms.
     - major
     - Time-outs count in units of 1,024 clk_word cycles. The centre tap is
       driven through at most 50 ohm by a buffer in ``rx_term``.
     - Logic bench time-out cases (not built yet). The termination's
       output resistance is in the datasheet of ``rx_term``.
   * - R7
     - A 50 mV by 0.35 UI eye is only 19 to 30 mV open at +-55 ps, where
       the sample may sit, against 43 mV that the slicer needs.
     - major
     - One mask at the slicer: at least 43 mV across +-55 ps at ss. The
       CTLE's target is 80 mV by 0.5 UI at ss.
     - ``lane`` prints ``eye_height_55ps_mv`` beside the eye rows.
   * - R8
     - A transmitter that starts at a bit level charges the board's
       coupling capacitor to that level, about -160 mV at the slicer for
       the whole run.
     - minor
     - Bench transmitters sit at zero differential until their first bit.
     - ``lane`` prints ``ctle_vcm_v`` and ``ctle_vdiff_mean_mv``.
   * - N1
     - The lane runs one monitor code that fires well after the data
       decision. A scan at roam -2 and threshold +157 mV fires 31 ps
       before the data slicer, with an unbalanced and partly differential
       kick that the CTLE output has not recovered from.
     - major
     - Full precharge of the comparator's internal nodes and a kickback
       bench: the CTLE drives the five slicers, the monitor sweeps roam
       over -16 to +16 at threshold codes -32 and +31, and the even data
       slicer's threshold shift is held to 3 mV.
     - ``kickback`` bench (project row ``kickback_data_shift``). The lane
       still runs the monitor at roam +8, not at the worst code found,
       which is listed in ``signoff/pending``.
   * - N2
     - After a code change, monitor bits taken at the old point are still
       in the deserialiser and gearbox and the DAC is still settling, so an
       open point can count as closed.
     - major
     - ``eye_scan`` and ``offset_cal`` discard bits for a programmed time
       after every change, covering the worst settling plus the stream
       latency. The DAC, interpolator and CTLE settling times go into the
       datasheet.
     - The threshold DAC's settling (20 ns at ss) is stated in
       ``doc/interfaces.rst``. The discard rule in the logic is not built
       yet and is listed in ``signoff/pending``.
   * - N3
     - With 64 codes over +-157 mV no code is zero. In straight binary,
       code zero is -157 mV and calibration at code zero fails. In two's
       complement the top code is 154 mV, or 149.7 mV at -3 % spread.
     - major
     - Two's complement coding, code 0 is the trim reference, and the
       nominal step is 5.1 mV (+158 mV top). The grid is measured after
       trimming at code 0.
     - ``grid`` bench (trim at code 0, thresholds relative to it).
