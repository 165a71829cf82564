# saascan

saascan is a 2 Gb/s NRZ receiver slice on SKY130 that takes a differential
pad pair to a 16-bit word. It runs from 1.8 V ±5 % over −40 to 105 °C. Its
distinguishing part is a non-destructive eye monitor: a fifth slicer roams in
phase and threshold around the even data sample, and its disagreements with
the data decisions build a BER map while traffic runs. One slice serves a
short (4 dB at 1 GHz) and a long (14 dB) board trace through a two-setting
CTLE.

```
 padp/padn ─ rx_pad ─ rx_term ─ ctle ─┬─ slicer de  (clk_d rise) ─┐
            (200 fF)  (2×50 Ω)  (long, │  slicer do  (clk_d fall)  │
                                 cal)  ├─ slicer ee  (clk_e rise)  ├─ deser ─ d[7:0] e[7:0] m[3:0], clk250
                                       ├─ slicer eo  (clk_e fall)  │
                                       └─ monitor    (clk_m rise) ─┘
 ckip/ckin/ckqp/ckqn ─ clk_inbuf ─┬─ pi_cdr ─ cml2cmos ─ clkbuf ─ clk_d, clk_e
  (1 GHz quadrature)              └─ pi_mon ─ cml2cmos ─ clkbuf ─ clk_m
```

The receiver is half-rate and bang-bang. Four StrongARM slicers take even
and odd data and edge samples, each with an SR latch and a 6-bit offset trim.
The monitor is the same comparator with a 6-bit threshold DAC of ±150 mV
and its own interpolator, which roams ±0.5 UI around the data clock. Two
current-mode interpolators with 64 codes a period make the clocks from 1 GHz
quadrature inputs, and a transistor deserialiser hands 1:4 words of every
stream to the logic at 250 MHz.

## Results

All figures below come from one `signoff run signoff/saascan.toml` on a
clean clone (report `build/signoff/saascan/report.json`). Every block is a
transistor schematic with estimated wire loads; nothing is extracted from a
layout yet, and no figure comes from a model. Corners are tt (1.8 V, 27 °C),
ss (1.71 V, 105 °C) and ff (1.89 V, −40 °C). A dash is a corner the row is
not held at, and "stopped" is a run that ended without the figure.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Channel loss, short trace, 1 GHz | 4.0 to 4.5 dB | 4.28 | – | – | met (board model) |
| Channel loss, long trace, 1 GHz | 14.0 to 14.5 dB | 14.23 | – | – | met (board model) |
| FEXT, weaker / stronger aggressor | −35 to −34 dB | −34.66 / −34.30 | – | – | met (board model) |
| PRBS7 errors, long channel, both aggressors, monitor at roam +8 | 0 | 0 of 272 | 0 of 280 | 0 of 272 | met |
| PRBS7 errors, short channel | 0 | 0 of 272 | – | – | met |
| Eye height at the CTLE output, long channel | ≥ 50 mV | 311 | 397 | 213 | met |
| Eye width at the CTLE output, long channel | ≥ 0.35 UI | 0.82 | 0.77 | 0.86 | met |
| Eye height held across ±55 ps (project row) | ≥ 43 mV | 293 | 379 | 204 | met |
| Receive energy, slice supply | ≤ 24 pJ/bit (stretch 16) | 10.98 | – | – | met, stretch met |
| CTLE peaking, long setting | ≥ 12 dB | 15.9 | 17.2 | 13.1 | met |
| CTLE peaking, short setting | ≤ 4 dB | 1.4 | 2.3 | 0.6 | met |
| CTLE output common mode (project row) | 1.26 to 1.34 V | 1.317 | 1.294 | 1.309 | met |
| Residual offset after trim, 10 mismatch samples | ≤ 12 mV | 6.4 | 10.0 | stopped | pending |
| Monitor threshold, lowest / highest | ≤ −150 / ≥ +150 mV | −165.2 / +160.4 | −160.0 / +155.1 | stopped | pending |
| Monitor threshold step, largest / smallest | ≤ 6 mV / > 0 | 5.66 / 4.66 | 5.41 / 4.73 | stopped | pending |
| Monitor interpolator step, smallest / largest | 5 to 30 ps | 10.96 / 18.17 | 10.42 / 23.65 | stopped | pending |
| CDR interpolator step (project row) | 5 to 30 ps | 10.95 / 18.16 | 10.46 / 23.61 | stopped | pending |
| Mixer input 10–90 % / third harmonic (project rows) | ≥ 250 ps / ≥ 20 dB | 303 / 32.2 | 298 / 30.2 | stopped | pending |
| Data clock duty-cycle error (project row) | ≤ 10 ps | 1.5 | 28.7 | stopped | pending |
| Monitor kickback on the data slicer (project row) | ≤ 3 mV | 1.33 | 1.77 | 2.32 | met |
| Deserialiser pairing and latency errors (project rows) | 0 | 0 of 339 | 0 of 339 | 0 of 339 | met |
| CDR lock range, jitter tolerance, CTLE choice, model agreement | see `signoff/pending` | | | | model not built |
| Logic bench, reset test, flow slack and violations | see `signoff/pending` | | | | logic not built |

The lane's eye is the differential CTLE output folded at the UI over the
compared bits. Its energy is the average power of the slice's own supply
over the compared bits divided by 2 Gb/s, with the bench sources outside
it. A run of a few hundred bits proves no low error rate, and ngspice's
devices are silent in a transient, so the error rows count bits and claim
no rate.

![Channel loss](doc/plots/channel_loss.png)

![Eye at the CTLE output, long channel, tt](doc/plots/eye_long_tt.png)

The channel plot comes from `scripts/plot_channel.py` (board model), and
the eye from `scripts/plot_eye.py` on a `lane` run at tt (schematic).

## Status of the codes

The logic (CDR loop, offset calibration, eye scan and sequencer) and the
real-number model are not built yet. Until they are, the `lane` bench finds
its own codes by characterising the blocks at its corner: the CDR code at
the centre of the CTLE-output eye, the trims from a short offset search with
the CTLE in `cal`, and the monitor at roam +8 codes with its threshold near
+25 mV. A lane that takes its codes from the logic on the model replaces
this.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics |
| `spice/` | Levels above the leaves, hand-written SPICE (`slicer`, `monitor`, `pi_cdr`, `pi_mon`, `deser`, `rx_lane`) |
| `board/` | The board channel (coupled RLGC ladder and coupling capacitors), used by benches only |
| `benches/` | Plain ngspice decks |
| `scripts/` | Command benches, measurements and plots |
| `tests/` | pytest of every measurement the project writes |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Interfaces, the design review table, design notes and plots |

## Running it

The tools come with the machine: ngspice, xschem, the SKY130 kit under
`$PDK_ROOT`, Python 3 and `signoff`. `signoff` is the project's sign-off
tool. It runs the benches at the typical, slow and fast corners and holds
every figure to the specification. Only its last line, `SIGNOFF PASS`, is a
sign-off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Set up and run the lane at the typical corner on the long channel:

    python3 -m pip install -r requirements.txt && make lane

Set up and run exactly what CI runs (netlists, unit tests, then
`signoff run` on every configuration in `signoff/`):

    python3 -m pip install -r requirements.txt && make test

One bench at one corner while designing:

    signoff sim signoff/saascan.toml ctle --corner tt

Figures not yet met, and parts of the specification not built yet, are
listed with their reason and best figure in `signoff/pending`, which CI
prints.
