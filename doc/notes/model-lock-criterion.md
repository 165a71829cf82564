# model: lock judged against the main cursor's peak

The runner first called the CDR locked when the even data sample stayed within
±0.2 UI of the main cursor's peak for 2,048 clk_d cycles. On the hand-made
case (`tests/cases/model_params_simple.txt`, long channel, long setting) a
`lock` run of 100,000 UI from code 0 never locked, yet the PRBS checker
counted no error in its 100,592 bits. The bang-bang loop settles where its early and late votes
balance, at the median crossing plus half a UI, and that point sat 0.22 UI
before the peak because the equalised pulse is not symmetric.

We now call it locked when the sample stays within ±0.2 UI of where it stood
at the start of the stretch, measured against the transmitted bits. A loop
that tracks a frequency offset passes, one that slips or is held at a fixed
code under an offset does not (`test_fixed_code_drifts_at_frequency_offset`).
`phase_offset_ui` still prints the distance from the peak.

The first hand-made case had the same cause in a worse form. Its long setting
over-equalised a pulse with little loss, and the loop settled 0.2 UI before
the peak, where that eye was closed: 20 % of the model's own decisions were
wrong. The case now uses a 300 ps RC pulse with the
CTLE's zero on its pole, and the loop settles inside the eye.
