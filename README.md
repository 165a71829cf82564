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

RESULTS-TABLE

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
