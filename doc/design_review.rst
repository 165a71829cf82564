Design review
=============

The plan was reviewed before design by readers who had no part in it. They
worked concrete cases through it and reported only faults they could show.
A second reading added the cases N1 to N3. A review of the first lane as
built (netlists read, three short simulations) gave L1 to L6, and a reading
of the plan for the logic, the model, the layout and the flow gave P1 to
P5. Cases met while building the logic and the model follow as M1 to M11,
and those met while drawing the CTLE and the schematics as D1 to D8.
Cases met while taking the logic through the flow and closing the
pending rows follow as S1 to S18.
A review of the trained lane on the drawn CTLE gave V1 to V4, a reading
of the plan for their repair gave C1 to C3, and cases met while making
those repairs follow as A1 to A4, and a reading of the documents against
the landed circuit gave I1.
Each row gives the failing case,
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
       lane's ``mon_ones_on_zero`` (at threshold +31 the monitor must never
       decide one beside a data zero; at ff it decides no one at all, so
       there the ``deser`` bench alone covers the pairing).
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
   * - L1
     - The four slicer clocks carried unequal loads behind equal buffers
       (20 flip-flop pins and 15 fF on clk_d, none on clk_e), so at ss the
       edge clock rose 208 to 221 ps after clk_d instead of 250 ps. The
       grid bench hung one stale load on every clock and the deserialiser
       bench used ideal clocks, so nothing saw it.
     - major
     - The deserialiser has its own branch of four ``clkbuf`` in
       ``pi_cdr`` and ``pi_mon`` carries two dummies, so every slicer clock
       carries one slicer. The grid and deser benches load each clock with
       the StrongARM's real clock devices.
     - ``grid`` rows ``clock_edge_spacing_min`` and ``_max`` (235 to 265
       ps, at every corner), ``deser`` ``branch_delay_ps``, and the lane's
       ``edge_spacing_ps`` from its own clocks.
   * - L2
     - The grid bench started every interpolator code from an operating
       point and timed the second period while clk_d's period still
       drifted 4 to 10 ps a cycle at ss, so the step and duty-cycle rows
       carried start-up error (28.7 ps read at ss).
     - major
     - One transient settles once and steps the codes one at a time with
       the clocks running, timing each code on its last edges. The residual
       duty-cycle error of about 8 ps at ss was a ``cml2cmos`` fault, fixed
       by an output latch.
     - ``grid`` ``dcd_ps`` at every corner (0.94, 3.49 and 2.58 ps at tt,
       ss and ff on the schematic).
   * - L3
     - Comparator decisions ran with a 50 ps step (offset) or 25 ps with
       ``trtol=1`` (threshold grid). At ff the StrongARM regenerates in
       about 40 ps, so decisions followed the time steps. This, not the
       circuit, was the ff offset failure.
     - major
     - 10 ps maximum step wherever a comparator decides, in the offset
       search and ramp and in the threshold grid. The threshold span is
       read at the real CTLE output through ``spice/front_end.spice``.
     - ``offset`` and ``grid`` at every corner (``doc/notes/offset-time-step.md``,
       ``doc/notes/grid-threshold-front-end.md``).
   * - L4
     - The ff grid run stopped on the xhigh-poly body's overflow during
       gmin stepping, because the bench solved the bandgap's operating
       point 64 times from an all-zero guess.
     - major
     - One operating point with node sets, then every code in one
       transient. The bandgap is unchanged.
     - ``grid`` at ff.
   * - L5
     - The lane's CDR code sat at the centre of a CTLE-output eye found
       with the slicer clocks held low, and the height at +-55 ps was taken
       around the folded eye's own centre, not where the clocks sample.
     - major
     - The lane takes the CDR code that the logic's bang-bang loop found on
       the model, and measures the height across +-55 ps around the
       measured rising edges of clk_d (even bits) and clk_db (odd bits),
       the worse of the two.
     - ``lane`` ``eye_height_55ps_mv`` at every corner, ``tests/test_eye.py``
       and ``tests/test_lane_analyse.py``.
   * - L6
     - About 3 to 4 pF of gate hung on ``vbn`` against the 1 pF allowed, so
       mixer ripple and every CDR code step reached the CTLE tails and the
       trim DACs.
     - major
     - ``rx_bias`` gains ``vbnc``, a mirror branch of its own for the clock
       path. At ss the CTLE tail ripple falls from 1.10 % to 0.31 % peak to
       peak (a hand run with the clock path wired back to ``vbn`` against
       the ``grid`` bench).
     - ``grid`` ``vbn_ripple_uv``, ``vbnc_ripple_uv`` and
       ``ctle_tail_ripple_pct`` at every corner.
   * - P1
     - The CTLE's eye (311 mV at tt, 397 mV at ss) was taller than the
       monitor's threshold span (about +-155 mV), so a scan never found the
       eye's inner edges and the scan-height agreement failed by
       construction.
     - major
     - A 1.6 kohm shunt across the first stage's outputs halves its gain at
       every corner without moving the servoed common mode. On the
       schematic the inner edges now sit at about +-79 mV (tt), +-103 mV
       (ss) and +-56 mV (ff), well inside the span.
     - ``lane`` prints ``eye_inner_top_mv`` and ``eye_inner_bottom_mv``;
       the span is the ``grid`` bench's. ``doc/notes/ctle-gain-monitor-span.md``.
   * - P2
     - The flow times slow and fast in one session, which mixes a generated
       clock's latency between them.
     - major
     - Slack from OpenSTA on the final database, one corner at a time.
     - The ``flow`` bench, not built yet (``signoff/pending``).
   * - P3
     - Judged by the scanned areas themselves, the count of wrong CTLE
       picks is zero by construction.
     - major
     - A pick is wrong when the kept setting's eye, measured from the
       model's data-path waveform, is smaller than the other's. Both eyes
       and both areas are printed.
     - ``model`` bench ``ctle_pick_misses`` at every corner.
   * - P4
     - The lane was to run the monitor at a code the logic never finds and
       at the kickback bench's worst code, although benches share no
       results.
     - major
     - A fixed code written in the lane script with its reason from the
       recorded kickback sweep: roam 0 and threshold +31, where the
       monitor moved ``de`` most at tt, ss and ff. Because the monitor then
       decides one only on strong ones, the lane prints ``mon_ones`` and
       ``mon_ones_on_zero`` beside ``mon_disagreements``.
     - ``kickback`` bench on ``de`` at every corner in CI, and on every
       slicer in ``make kickback-all`` (outside CI); ``lane`` and
       ``lane_short`` run at that code.
   * - P5
     - Settling was shown nowhere, and roaming was never shown to leave the
       data path alone. A roam jump of many codes can glitch ``clk_m``.
     - major
     - The grid transient prints the settling of the threshold DAC (19.5
       ns worst, at ss), of an interpolator after one code (3.6 ns) and
       after a 32-code roam jump (3.3 ns), and of the CTLE after a ``long``
       or ``cal`` change (1.5 ns). The logic discards 12 clk_word cycles
       after every code change and moves the roam one code per update. The
       lane walks the roam over -16..+16 in traffic: no ``de`` errors, but
       clk_d moves by up to 21.5 ps at ff right after monitor steps near a
       quadrant boundary, which is still open (M8).
     - ``grid`` settling figures, the logic bench's discard case, and the
       lane's ``roam_de_errors`` and ``roam_clk_d_shift_ps``.
   * - M1
     - A lock detector that asks for the CDR code to stay within +-2 codes
       never locks at 300 ppm, where the code ramps by about 0.15 code a
       cycle.
     - major
     - Lock is judged on the balance of the early and late votes over a
       window with enough transitions.
     - Logic bench lock cases at +-300 ppm on the stand-in and on the
       model.
   * - M2
     - A roam step in the same cycle as a CDR step moves the monitor's
       interpolator by two codes.
     - major
     - The roam moves only in cycles where the CDR code does not.
     - Logic bench monitor-step check.
   * - M3
     - With TIMEOUT below the coarse scan's 3,372 clk_word cycles the CTLE
       choice always times out.
     - minor
     - Reset value of 16 units, documented minimum of 4.
     - Logic bench time-out cases and the sequence case.
   * - M4
     - A CTLE or trim change while a scan point counts spoils that point.
     - minor
     - The point restarts its discard window.
     - Logic bench discard case.
   * - M5
     - The model's transmitter and ``ckip`` phase differed from the lane's,
       so a code found on the model could land elsewhere on transistors.
     - major
     - The runner takes ``+tx_delay_ps``. The model bench does not pass it
       yet and starts the first bit on the ``ckip`` crossing, about 20 ps
       from the lane's offset modulo one UI. With the model's code the tt
       lane's clk_d rises 16 ps before the folded eye's centre.
     - ``tests/test_model_runner.py``; ``model_tx_phase`` in
       ``signoff/pending``.
   * - M6
     - The CTLE choice ties when both eyes exceed the threshold span: on a
       first hand-made parameter set both areas read 56, and the long
       setting was kept with the smaller eye.
     - major
     - The eyes lie inside the span (P1).
     - ``tests/test_model_runner.py`` (power-up keeps the larger eye).
   * - M7
     - The ``pi_cdr`` edge clock steps 38.6 ps and then 1.5 ps across code
       15 to 16 at tt (33.8 ps at ff) with each code held 2 ns, while the
       data clock's steps meet the row. No row covers the edge clock's
       steps.
     - major
     - A measurement fault, not the circuit's: a sign changes at every
       quadrant's first code and the clocks take up to about 3 ns to settle
       there, longer than the 2 ns dwell. The characterisation's clock deck
       now holds those codes 4 ns and reads the last edge of each dwell. At
       tt the edge clock then steps 10.9 to 22.5 ps and the data clock 11.2
       to 18.9 ps (hand run of the clock deck, schematic).
     - The clocks part of the ``model`` characterisation prints every
       clock's steps; the ``grid`` bench's ``clock_edge_spacing`` rows hold
       the settled edge clock 235 to 265 ps behind clk_d at every code; a
       pytest case plants a slow first period after each change.
   * - M8
     - During the roam walk clk_d jumps right after monitor steps near a
       quadrant boundary, on top of a drift of 5 to 6 ps that follows the
       code: walking from roam 0 to +16 and -16 it moves by up to 9.3 ps
       (tt), 9.5 ps (ss) and 25.5 ps (ff) on the long channel and 19.8 ps on
       the short channel (clean-clone CI run, schematic). ``pi_mon`` loads the same
       ``clk_inbuf`` outputs as ``pi_cdr``.
     - major
     - Open. No de errors in any walk.
     - ``lane`` ``roam_clk_d_shift_ps``; ``roam_clk_d_shift`` in
       ``signoff/pending``.
   * - M9
     - Code +31 of the monitor sat 149.66 mV above code 0 at the CTLE
       output at tt, against at least 150 mV (previous CI run, schematic).
     - major
     - ``thr_dac``'s loads 2 % higher (21.3 um units instead of 20.87 um),
       so the span grows by the same ratio at every corner.
     - ``grid`` bench rows ``monitor_threshold_low`` and
       ``monitor_threshold_high`` at every corner.
   * - M10
     - The threshold steps were taken on the monitor alone, driven from
       400 ohm at the CTLE's output level, which read the span 6 % (tt) to
       18 % (ff) wider than the CTLE output does, with steps growing towards
       the ends: 6.29 mV at ff against 6 mV. Read through the front end, a
       step taken between drives run at different codes also mixed in the
       last decision's kickback residue, which depends on the code
       (steps of 3.4 to 6.7 mV at ss, hand run of the grid bench's threshold half,
       schematic).
     - major
     - The grid bench locates every code through the front end with every
       slicer clocked, and turns each code's drive into the CTLE output from
       the runs at that code only.
     - ``grid`` bench rows ``monitor_threshold_step_max`` and
       ``monitor_threshold_monotonic``; a pytest case keeps two codes' reads
       apart.
   * - M11
     - Every front-end bench spent about three quarters of its time in the
       five trim DACs (98 transistors each), and CI took about 102 minutes.
     - minor
     - ``trim_dac`` decodes its sign once: one steering pair for all bits,
       35 transistors, the same code, ports and step. The kickback bench
       runs its four target slicers side by side.
     - Every front-end bench; the CI run's time in the README.
   * - D1
     - The first drawn CTLE, extracted with capacitance only, read 4.0035 dB
       of short-setting peaking at ss against at most 4 dB (2.78 dB on the
       schematic). 90 to 130 fF of wiring on each source node lowered the
       short setting's zero.
     - major
     - Both stages mirrored about one axis, each stage's source tracks on
       the channel edge beside it and apart from each other, the stage-1
       loads outside the tails. After the symmetry change of D6 the
       extraction reads 2.10, 3.10 and 1.18 dB at tt, ss and ff
       (``doc/notes/ctle-layout-short-peaking.md``).
     - ``signoff run signoff/ctle.toml``, peaking rows at tt, ss and ff, and
       every bench of ``signoff/saascan.toml``, which simulate the same
       extraction.
   * - D2
     - The kit's MIM cell covers its whole top plate with metal4, which
       Magic extracts as up to 44 fF across ``CB2P``, in parallel with the
       degeneration capacitor.
     - minor
     - The top contact covers a fifth of the plate (20 fF across ``CB2P``).
     - ``pex`` and the peaking rows of ``signoff/ctle.toml``.
   * - D3
     - Single via1 cuts on the one-micron switch drivers lacked metal1
       enclosure, and the MIM top-plate risers sat 1.0 um from their own
       bottom plate (Magic's full rules and the KLayout deck).
     - minor
     - Metal1 extended past each column via, risers 1.8 um from the plate
       (``doc/notes/ctle-layout-via-enclosure.md``,
       ``doc/notes/ctle-layout-mim-spacing.md``).
     - ``drc`` of ``signoff/ctle.toml``.
   * - D4
     - Once the CTLE is extracted, its devices are named X0 to X240, so
       the grid bench's probe of the stage-2 tail (``xmt2p``) no longer
       exists, and a schematic fault in ``cells/ctle.sch`` no longer
       reaches any simulation.
     - minor
     - The grid bench finds the tail devices by their connections in
       either netlist. The planted CTLE fault is drawn in the layout (the
       long-setting switch gate on vss), and the second circuit fault moves
       to a block that stays a schematic (the bandgap's emitter ratio).
     - ``tests/test_pi_grid.py``; the ``faults`` checks of both
       configurations.
   * - D5
     - Redrawing the leaf schematics with wires can swap a device's source
       and drain, which netgen's comparison accepts because the MOS is
       symmetric.
     - minor
     - Each redraw was compared once both by netgen (circuits match
       uniquely) and by the sorted device lines of the two netlists, which
       were identical for every cell.
     - The one-time comparison at the redraw; not in CI.
   * - D6
     - The drawn halves were mirrored in devices but not in wiring: P and N
       nets of a pair differed by 10 to 22 % in extracted capacitance
       (``outp`` 37.2 against ``outn`` 45.4 fF), and the tail gate line
       ``bias`` coupled 13.9 fF to ``mid_p`` against 0.6 fF to ``mid_n``.
     - major
     - Cells placed in mirror pairs and the channel mirrored about the axis,
       each pair crossing over at the axis with tracks of equal length.
       Nine of ten pairs now agree within 2 %, ``sh1`` within 7.7 %, and
       ``bias`` couples under 0.5 fF to either ``mid`` net
       (``doc/notes/ctle-layout-symmetry.md``).
     - ``signoff run signoff/ctle.toml`` (peaking rows); the pair table in
       the note comes from ``signoff extract``, a hand run, and is not
       checked in CI.
   * - D7
     - On the extracted CTLE the monitor's span at the CTLE output shrank by
       about 3 %, so code +31 read 148.5 mV at tt and ss against at least
       150 mV (first sign-off run on the drawn CTLE, in the working tree).
     - major
     - ``thr_dac``'s load units 22.1 um long instead of 21.3 um, about 4 %
       more span and step.
     - ``grid`` bench rows ``monitor_threshold_high`` and
       ``monitor_threshold_step_max`` at every corner.
   * - D8
     - With the extracted CTLE every later mismatch draw changes. At ff
       sample 5 the trim search started from an operating point that gmin
       stepping called complete with the bandgap's ``nb`` at -1100 V, so
       the trims were found at a CTLE common mode of 1.62 V
       (``offset_residual`` 21.0 mV against 12 mV).
     - major
     - Front-end decks of the offset and kickback benches go to source
       stepping instead of gmin stepping, and the offset bench fails when
       a bias net starts outside the rails. The same sample then reads
       1.29 mV (``doc/notes/offset-ff-sample5.md``).
     - ``offset`` bench at every corner and sample;
       ``tests/test_spice_session.py``.
   * - S1
     - In the routed flow at the slow corner (ss, 100 C, 1.60 V Liberty,
       5 % derate) the worst setup slack is -12.91 ns on the 8 ns clk_word
       period, with 621 endpoints missing in prbs_check, eye_scan,
       cdr_loop, offset_cal, the sequencer and the register readback.
     - critical
     - Every block holds about one adder or compare a cycle: the PRBS
       checker checks a word's bits side by side, the CDR loop runs in six
       stages, the scan, the sequencer and the calibration take their
       flags from registers, and the repair before routing aims 0.5 ns
       above zero; +0.17 ns in the routed run of 4d50397
       (``doc/notes/flow-slow-setup.md``).
     - ``flow`` bench row ``flow_setup_slack_slow``; the logic bench and
       ``tests/test_prbs_check_rtl.py`` for the function.
   * - S2
     - At the fast corner the register readback reaches ``reg_rdata``
       0.89 ns late against its 3.2 ns output budget.
     - major
     - The port's inputs and its read data are registered, so read data
       follows its address by two edges; the budget is not relaxed
       (``doc/notes/flow-setup-control-logic.md``).
     - ``flow`` bench row ``flow_setup_slack_fast``; the logic bench's
       register cases.
   * - S3
     - The clk_word tree starts after the divider and its root buffer,
       about 1 ns after clk250, so the gearbox's pair register missed hold
       by 0.35 ns at the fast corner.
     - major
     - The pair register loads only on the clk250 edge where clk_word
       falls, so the SDC moves its hold launch by one clk250 period
       (``doc/notes/flow-gearbox-hold.md``).
     - ``flow`` bench rows ``flow_hold_slack_slow`` and
       ``flow_hold_slack_fast``.
   * - S4
     - A clock buffer as clk_word's root made the tree builder skip the
       net (CTS-0105), so 837 registers hung on one buffer and hold missed
       by 12 ns.
     - major
     - A plain ``buf_4`` root after the divider, with the generated clock
       on its output (``doc/notes/flow-word-clock-root.md``).
     - ``flow`` bench hold rows.
   * - S5
     - With the lane's transmitter start passed to the model (980 ps), the
       model counted 304,337 errors in 603,784 decisions at tt, because its
       decided bit ignored the transmitter's start.
     - major
     - ``Channel::decided_bit`` counts from the transmitter's start
       (``doc/notes/model-decided-bit-start.md``).
     - ``tests/test_model_runner.py``.
   * - S6
     - The model bench started its transmitters on the ckip crossing, 20 ps
       from the lane's start modulo one UI, so the model's code landed off
       the transistor eye's centre.
     - major
     - Both benches share one clock source and the lane's start is computed
       and passed to every model run. About 2 to 17 ps remain, from the
       slicer aperture, the model CTLE's lead and the static code
       (``doc/notes/model-tx-phase.md``).
     - ``lane`` figures ``decision_offset_even_ps``; ``model_tx_phase``
       pending.
   * - S7
     - With supply ammeters for the energy split, the lane's operating
       point failed at ff (code 1) and its first step at ss (code 43).
     - major
     - KLU with a relative pivot tolerance of 1e-2, no element added
       (``doc/notes/rx_lane-supply-ammeters.md``).
     - ``lane`` at ss and ff; ``tests/test_lane_energy.py`` for the
       split.
   * - S8
     - Long-setting peaking read 11.61 dB on the drawn CTLE at ss with
       low resistors and capacitors, against 12 dB.
     - major
     - The long-only capacitors are 30 % larger; 13.16 dB there
       (``doc/notes/ctle-peaking-low-passives.md``).
     - ``signoff run signoff/ctle.toml``; ``ctle`` on the crossings
       (outside CI).
   * - S9
     - At ss and -40 C the grid bench stopped because code 0 came back
       1.19 ps from its start after the sweep while the clock path's bias
       was still settling.
     - minor
     - Code 0 is held 64 periods at the start and 24 after the wrap; the
       1 ps tolerance is kept (``doc/notes/grid_pi-bias-settling-cold.md``).
     - ``grid`` on the crossings (outside CI); the residual drift is
       ``crossings_grid_quadrant_settling``, pending.
   * - S10
     - The kickback bench stopped at ss_cold and ss_passives_low when its
       search landed exactly on a slicer's threshold, where the decision
       was undecided 0.8 ns after the clock.
     - minor
     - An undecided point is counted and retried 0.8 mV either side; the
       search still fails if it cannot decide there
       (``doc/notes/kickback-undecided-at-threshold.md``).
     - ``kickback`` at every corner; ``tests/test_kickback.py``.
   * - S11
     - At ss_cold a rising data decision under about 1 mV reaches its
       retiming flip-flop at or after the 0.5 ns edge, against the model's
       0.1 mV metastability band.
     - major
     - None yet; measure the band at the cold corner in the
       characterisation, or retime later.
     - Hand probe in ``doc/notes/kickback-undecided-at-threshold.md``;
       ``crossings_slicer_retime_cold``, pending.
   * - S12
     - The model's slicer noise (1.5 mV rms) and metastability band
       (0.1 mV) were assumed and never simulated.
     - minor
     - The ``slicer_noise`` bench sizes seeded noise from ``.noise`` of the
       input stage and the CTLE, reads the rms from an S-curve and the band
       from the retiming flip-flop (``doc/notes/slicer-noise-bench.md``).
     - ``slicer_noise`` rows at every corner; ``tests/test_slicer_noise.py``.
   * - S13
     - With three stages in the CDR loop, a lock window's bound of ±32
       votes sat inside the loop's own dither (window sums spread over about
       ±90), and the power-up on the model's short channel ended in ERROR
       in LOCK.
     - major
     - A window is balanced within a sixteenth of its transitions
       (``doc/notes/logic-cdr-scan-pipeline.md``).
     - ``model`` power-ups on both channels; the logic bench's lock and
       time-out cases.
   * - S14
     - The pipeline's latency costs jitter tolerance: 0.8 to 0.7 UIpp at tt
       with three stages at the old gains.
     - minor
     - Integral shift 12 at reset; with six stages at CDR_GAIN 0x00C4 the
       model read 600 ppm and 0.7 UIpp at tt and ss, against 300 ppm and
       0.3 UIpp. The reset value is now 0x00C5 (S18).
     - ``model`` bench rows ``cdr_lock_range`` and ``cdr_jitter_tolerance``
       at every corner.
   * - S15
     - Moving the gearbox's pair register behind a second input register
       shifted the pairing of deserialiser words by one, and the stand-in
       bench's PRBS checker then synchronised in manual mode, so read-only
       counters changed under the register check.
     - minor
     - The pairing is kept; the input path meets timing with the load
       phase taken from a twin of the divider.
     - The logic bench's register case; ``flow`` bench.
   * - S16
     - The model's CTLE output leads the transistors' by about 9 ps at tt;
       about 5 ps of it is the clocked slicers' input load, which the
       characterisation's CTLE deck (slicer clocks held low) does not see.
     - minor
     - A clocked-slicer transient in the characterisation brought the
       model's eye centre to 4.1 ps of the lane's at tt but stopped at ss
       on its first step, so it is not in; the row stays pending
       (``doc/notes/model-tx-phase.md``).
     - ``scripts/ctle_load.py`` and ``tests/test_ctle_load.py``;
       ``model_tx_phase``, pending.
   * - S17
     - A host of the register port could not meet a combinational read
       (1.6 ns from address to data at the slow corner).
     - major
     - Read data two edges after the address, documented with a timing
       table in ``doc/interfaces.rst``; both bench hosts sample there.
     - The logic bench's register cases; ``flow`` bench.
   * - S18
     - With six stages and a proportional shift of 4 the loop fell into a
       limit cycle of ±4 codes (±62 ps) in traffic at ff, and on the short
       channel at tt. The monitor moves with the data sample, so the scan's
       open width shrank to 0.53 UI at ff, and the clean-clone CI run of
       8cb13e2 missed ``agreement_scan_width`` at ff (31.7 % against 20 %).
     - major
     - Proportional shift 5 at reset (CDR_GAIN 0x00C5): the code stays
       within two codes of its mean in traffic on both channels at tt, ss
       and ff, the model's scan opens 0.66 to 0.75 UI, and the jitter
       tolerance reads 0.4 to 0.6 UIpp against 0.3 (``doc/notes/cdr-limit-cycle.md``).
     - ``lane`` bench row ``agreement_scan_width`` at every corner;
       ``model`` bench rows ``cdr_lock_range`` and ``cdr_jitter_tolerance``.
   * - V1
     - The bandgap's ``vref`` moved 19.1 mV for 1 mV of threshold mismatch
       between its branch sources at ff, because the amplifier sensed at
       the tops of R3 and R4 and the loop multiplied the mirror error by
       R3/R2 = 8.4. Recorded draws gave 1.02 to 1.36 V, the CTLE's output
       common mode followed to 1.50 V and a trim search ran out.
     - critical
     - A PMOS LVT pair of 384 µm² a device senses at the emitters of a
       48:1 pair (R3/R2 = 4.9), with matched sources and resistors and a
       second stage on the sources' gate (``doc/notes/rx_bias-bandgap-mismatch.md``).
       ``vref`` reads 1.182 to 1.206 V over ten samples at every corner
       and at both supply and temperature ends, sigma 0.4 %. ``trim_dac``
       now servoes to 13/12 of ``vref`` as ``thr_dac`` does.
     - ``bias`` bench rows ``bias_vref`` and ``bias_tail_headroom``
       (ten samples, 1.71 and 1.89 V, -40 and 105 °C); ``offset`` at every
       corner.
   * - V2
     - The monitor's threshold step sat 5 % above the 4.84 mV floor that
       ±150 mV over 31 codes needs (5.09 mV at tt), so ``vref``'s spread
       could take the span under ±150 mV or a step over 6 mV.
     - major
     - ``thr_dac``'s load units grow from 22.1 to 23.8 µm, so the largest
       step reads 5.42, 5.46 and 5.74 mV at tt, ss and ff
       (``doc/notes/thr_dac-step-centring.md``).
     - ``grid`` at every corner; ``make threshold-mismatch`` for the
       spread (see A3).
   * - V3
     - Walking the monitor's code moved clk_d by 6.6 ps settled and 7.6 ps
       on a first edge at ff, and up to 24.3 ps in the lane, through the
       mixers' code-dependent load on the shared ``clk_inbuf`` outputs.
     - major
     - ``pi_cdr`` and ``pi_mon`` each hold a ``clk_inbuf`` pair driven in
       parallel from the clock pins, and ``pi_mon`` carries a dummy edge
       mixer so both pairs see two mixers. clk_d moves 0.13 to 0.54 ps
       settled and 0.27 to 1.10 ps on a first edge over tt, ss and ff in
       the clean-clone CI run of 7434b3a (schematic)
       (``doc/notes/clock-path-own-input-buffers.md``).
     - ``clock_path`` bench rows ``monitor_pull_settled`` and
       ``monitor_pull_first_edge``; ``lane`` and ``lane_short`` rows
       ``roam_clk_d_shift``; the planted fault
       ``circuit_pi_mon_shared_inbuf``.
   * - V4
     - The ±55 ps horizontal budget is narrower than its own lines with
       measured figures (one CDR code is up to 21.6 ps at ss), and the
       lane's window was centred on the clock's mid-rail crossing rather
       than on the comparator's decision instant.
     - minor
     - The lane sums the largest CDR step of its own characterisation,
       the interpolator error with the roam walk's pull on clk_d, the
       measured duty-cycle error and 14 ps of random jitter, and holds the
       eye across the larger of that sum and ±55 ps around the decision
       instant (``doc/notes/rx_lane-horizontal-budget.md``).
     - ``lane`` row ``eye_height_at_55ps`` at every corner;
       ``tests/test_lane_budget.py``.
   * - C1
     - A buffer in series in front of ``pi_mon`` alone would delay clk_m
       against clk_d by its own delay, and unequal loads on the two input
       pairs do the same: with one mixer on ``pi_mon``'s pair clk_m came
       7.4 to 14.7 ps early at equal codes at tt.
     - critical
     - Parallel, equally loaded input pairs (the dummy edge mixer of V3).
       clk_m sits 3.1 to 4.8 ps after clk_d at equal codes at every
       corner in the same run. The window of ±25 ps comes from retiming at roam +16 and
       roam -16, and the deserialiser bench places the monitor's stream
       from the measured lag.
     - ``clock_lag`` rows ``monitor_lag_late`` and ``monitor_lag_early``;
       ``deser``; ``monitor_lag_*_mismatch`` with ten samples in
       ``make clock-mismatch`` (outside CI), pending.
   * - C2
     - An amplifier offset reaches ``vref`` multiplied by about
       R3/R2 + 1/ln N at any sense point, so sensing lower alone leaves
       about 2.8 % of spread, and the amplifier's tail is short of
       headroom at 1.71 V and -40 °C.
     - major
     - A budget for each source (sources 3.9, pair 4.0, loads 2.0,
       resistors 1.1 mV, about 6 mV in all, 4.8 mV drawn over 40 seeds)
       and a lower R3/R2 from the 48:1 emitters. The tail keeps at least
       0.049 V at ss, 1.71 V, -40 °C.
     - ``bias`` bench rows ``bias_vref`` and ``bias_tail_headroom``.
   * - C3
     - The CTLE's output common mode sat 1.85 sigma under its 1.34 V limit
       at tt, so ten samples would often fail.
     - major
     - ``vref`` was re-centred, and the common mode reads 1.308, 1.293 and
       1.296 V at tt, ss and ff. The servo's own offset (-1.7 to
       +15.3 mV over temperature) and its mismatch (about 12 mV, 1 sigma)
       remain, so the ±5 mV centring and the sigma the rows need are not
       met. Their fix is in the CTLE's servo and replica, and in its
       layout (``doc/notes/ctle-servo-offset-temperature.md``).
     - ``ctle`` rows ``ctle_output_cm_long`` and ``_short``; ``bias``
       rows ``bias_ctle_cm_long`` and ``_short``; ``ctle_output_cm_centring``,
       pending.
   * - A1
     - At 105 °C and 1.71 V the CTLE's output common mode falls to 1.207
       to 1.244 V at ff: the constant-gm bias raises its current to
       4.21 mA (2.81 mA at ff, -40 °C, 1.89 V), and the top nodes reach
       ``vdd``, so the servo has no range left.
     - major
     - Not built. A tail current that holds the load drop, or a servo
       with more range, in the CTLE and its layout.
     - ``bias`` rows ``bias_ctle_cm_long`` and ``_short``, pending.
   * - A2
     - Under mismatch the data clock's duty-cycle error reached 18 to
       100 ps at tt (edge spacing 170 to 294 ps). ``cml2cmos`` sets its
       edges through a latch near the mixer output's peaks, where a small
       threshold shift moves an edge by tens of ps.
     - major
     - Larger, longer converter devices halve the worst sample. Three
       attempts are recorded (sizing, a continuous duty loop, a first stage
       that switches nearer the crossing), and the rest needs a duty-cycle
       trim set during calibration (``doc/notes/cml2cmos-duty-mismatch.md``).
     - ``clock_quality`` rows ``clock_duty_error_mismatch`` and
       ``clock_edge_spacing_mismatch_*`` with ten samples in
       ``make clock-mismatch`` (outside CI), pending.
   * - A3
     - Under mismatch the monitor's threshold span read ±125 to ±259 mV and
       its largest step 4.8 to 9.6 mV with the previous bandgap (ff and ss
       samples). Most of the spread is the monitor's threshold weight in
       the front end, not ``vref`` alone.
     - major
     - Not built. The recorded run is to be repeated with the new bandgap,
       then a threshold gain trim or more DAC area
       (``doc/notes/threshold-mismatch.md``).
     - ``make threshold-mismatch``, outside CI; ``threshold_mismatch_*``,
       pending.
   * - A4
     - With the trim DAC's new servo the mismatch draws fall on other
       devices, and in sample 10 at every corner the monitor's own offset
       lies past the ±40 mV trim range (trim -31).
     - major
     - Not built. The residual still holds 12 mV
       (``doc/notes/offset-monitor-trim-range.md``).
     - ``offset`` at every corner; ``offset_trim_range``, pending.
   * - I1
     - The pins and levels named the I and Q phases but not their order.
       With Q leading, every edge sample sits one bit from where the
       logic pairs it.
     - minor
     - The pin table and the bench-clock level row state that Q lags I
       by a quarter period (250 ps).
     - Document only; the benches drive Q 250 ps after I
       (``scripts/clocks.py``).
