# saascan

saascan is a 2 Gb/s NRZ receiver slice on SKY130 that takes a differential
pad pair to a 16-bit word. It runs from 1.8 V ±5 % over −40 to 105 °C. Its
distinguishing part is a non-destructive eye monitor: a fifth slicer roams in
phase and threshold around the even data sample, and its disagreements with
the data decisions build a BER map while traffic runs. One slice serves a
short (4 dB at 1 GHz) and a long (14 dB) board trace through a two-setting
CTLE, and the logic picks the setting from the scanned eye area.

```
 padp/padn ─ rx_pad ─ rx_term ─ ctle ─┬─ slicer de  (clk_d rise) ─┐
            (200 fF)  (2×50 Ω)  (long, │  slicer do  (clk_d fall)  │
                                 cal)  ├─ slicer ee  (clk_e rise)  ├─ deser ─ d[7:0] e[7:0] m[3:0], clk250 ─ saascan_logic ─ word[15:0], clk_word
                                       ├─ slicer eo  (clk_e fall)  │                                        (gearbox, cdr_loop, offset_cal,
                                       └─ monitor    (clk_m rise) ─┘                                         prbs_check, eye_scan, sequencer, regs)
 ckip/ckin/ckqp/ckqn ─ clk_inbuf ─┬─ pi_cdr ─ cml2cmos ─ clkbuf ─ clk_d, clk_e           ▲
  (1 GHz quadrature)              └─ pi_mon ─ cml2cmos ─ clkbuf ─ clk_m                  └── codes: trims, threshold, PI weights, long, cal
```

The receiver is half-rate and bang-bang. Four StrongARM slicers take even
and odd data and edge samples, each with an SR latch and a 6-bit offset trim.
The monitor is the same comparator with a 6-bit threshold DAC of ±150 mV
and its own interpolator, which roams ±0.5 UI around the data clock. Two
current-mode interpolators with 64 codes a period make the clocks from 1 GHz
quadrature inputs on a bias branch of their own, and a transistor
deserialiser hands 1:4 words of every stream to the logic at 250 MHz.

The logic (`rtl/`, SystemVerilog) widens the words to 16 bits at 125 MHz
and trains the lane: after a programmed settle time it calibrates every
slicer's offset with the CTLE in `cal`, locks the second-order CDR, scans the
eye in both CTLE settings and keeps the larger area, calibrates again, locks
again and goes to traffic. Every wait has a time-out that ends in an error
state naming the step. The register map and the sequencer's states are in
`doc/interfaces.rst`.

The real-number model (`model/`) holds the channel as pulse responses, the
CTLE as a pole-zero fit, the slicers with offset, noise and a metastability
band, and the interpolators as the measured delay of every code. Its
parameters come from block simulations at the same corner
(`scripts/characterise.py`), and the unchanged logic runs on it in
Verilator. The `lane` bench trains the logic on the model at its corner,
hands the codes it found to the transistor lane, and compares the two eyes.
The CDR code handed over is the loop's mean code in traffic, because the
bang-bang loop dithers by a code or two around it.

## Results

The figures below come from one `signoff run signoff/saascan.toml` on a
clean clone of this revision (report `build/signoff/saascan/report.json`).
Every bench simulates the CTLE as the capacitance-only extraction of its
drawn layout. The other analog blocks are transistor schematics with
estimated wire loads, and the rows marked "model" come from the
real-number model with parameters characterised at the same corner, on
that same extraction. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 105 °C) and ff (1.89 V,
−40 °C). A dash is a corner the row is not held at.

`make datasheet` (`scripts/datasheet.py`) writes this table and the
datasheet, `doc/datasheet.md`, from the sign-off runs in `build/signoff`
and names the run it quotes. It refuses a partial or failed run, a run of
other files, and any figure or corner that the run lacks. The datasheet
adds the pins, the register map, the power-up sequence, every row's worst
corner and margin, the energy by block, the settling times, the noise and
jitter that the CDR estimate assumes, and the pending items.

<!-- results table: begin -->
| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Channel loss, short trace, 1 GHz | 4.0 to 4.5 dB | 4.28 | – | – | met (board model) |
| Channel loss, long trace, 1 GHz | 14.0 to 14.5 dB | 14.23 | – | – | met (board model) |
| FEXT, weaker / stronger aggressor | −35 to −34 dB | −34.66 / −34.30 | – | – | met (board model) |
| PRBS7 errors, long channel, both aggressors, monitor at roam 0 and threshold +31 (its worst kickback code), codes from the logic on the model | 0 | 0 of 280 | 0 of 272 | 0 of 272 | met |
| PRBS7 errors, short channel | 0 | 0 of 272 | – | – | met |
| Eye height at the CTLE output, long channel | ≥ 50 mV | 163.7 | 202.8 | 124.8 | met |
| Eye width at the CTLE output, long channel | ≥ 0.35 UI | 0.80 | 0.75 | 0.86 | met |
| Eye height across ±55 ps of both data clocks' sampling instants (project row) | ≥ 43 mV | 151.7 | 189.1 | 117.2 | met |
| Receive energy, slice supply | ≤ 24 pJ/bit (stretch 16) | 11.67 | – | – | met, stretch met |
| Agreement, model eye height / width | ≤ 20 % | 1.2 / 0.0 | 0.2 / 0.2 | 1.9 / 0.3 | met (model and transistors) |
| Agreement, model scan height / width | ≤ 20 % | 2.5 / 6.3 | 1.1 / 8.5 | 0.0 / 9.1 | met (model and transistors) |
| CDR lock range | ≥ 300 ppm | 600 | 600 | 600 | met (model) |
| Jitter tolerance at 1 MHz, estimated 1e-12 | ≥ 0.3 UIpp | 0.8 | 0.8 | 0.8 | met (model estimate, 2 ps rms and 1.5 mV rms assumed) |
| CTLE pick misses, long and short channel | 0 | 0 | 0 | 0 | met (model) |
| CTLE peaking, long setting | ≥ 12 dB | 16.6 | 17.5 | 14.1 | met |
| CTLE peaking, short setting | ≤ 4 dB | 2.1 | 3.1 | 1.2 | met |
| CTLE output common mode (project row) | 1.26 to 1.34 V | 1.316 | 1.294 | 1.306 | met |
| Residual offset after trim, 10 mismatch samples | ≤ 12 mV | 3.24 | 2.13 | 2.97 | met |
| Monitor threshold, lowest / highest, at the CTLE output | ≤ −150 / ≥ +150 mV | −157.8 / +153.4 | −158.1 / +153.5 | −167.2 / +162.2 | met |
| Monitor threshold step at the CTLE output, largest / smallest | ≤ 6 mV / > 0 | 5.09 / 4.73 | 5.09 / 4.61 | 5.39 / 5.07 | met |
| Monitor interpolator step, smallest / largest | 5 to 30 ps | 11.06 / 17.90 | 11.78 / 21.67 | 9.59 / 19.37 | met |
| CDR interpolator step (project row) | 5 to 30 ps | 11.09 / 17.90 | 11.72 / 21.61 | 9.56 / 19.42 | met |
| Edge clock after data clock (project rows) | 235 to 265 ps | 249.2 to 253.9 | 250.5 to 254.0 | 247.0 to 254.0 | met |
| Mixer input 10–90 % / third harmonic (project rows) | ≥ 250 ps / ≥ 20 dB | 303 / 33.2 | 297 / 34.5 | 299 / 29.3 | met |
| Data clock duty-cycle error (project row) | ≤ 10 ps | 0.94 | 3.49 | 2.57 | met |
| Monitor kickback on the even data slicer (project row) | ≤ 3 mV | 1.46 | 1.09 | 1.96 | met |
| Deserialiser pairing and latency errors (project rows) | 0 | 0 of 339 | 0 of 339 | 0 of 339 | met |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 of 33 cases / 0 | – | – | met (RTL) |
| Flow slack, derate and violations | see `signoff/pending` | | | | flow not built |
<!-- results table: end -->

The lane's eye is the differential CTLE output folded at the UI over the
compared bits. Its height across ±55 ps is taken around the measured rising
edges of clk_d (even bits) and clk_db (odd bits), the worse of the two. The
energy is the average power of the slice's own supply over the compared
bits divided by 2 Gb/s, with the bench sources outside it. Zero-volt
ammeters inside `rx_lane` split it into four block groups over the same
bits: the front end (pads, termination, bias and CTLE), the four slicers
and the monitor with their DACs, the clock path (both input buffers and
both interpolators with their converters and buffers) and the
deserialiser. The lane fails when the four parts miss the total by more
than 0.5 %. A run of a few
hundred bits proves no low error rate, and ngspice's devices are silent in a
transient, so the error rows count bits and claim no rate. The jitter
tolerance is a Gaussian estimate over every decision's margin on the model,
with the noise and random jitter it assumes printed beside it.

The grid bench's transient also gives the settling times that the logic's
discard window covers. At ss they are 20.5 ns for the threshold DAC,
3.6 ns for an interpolator after one code and 3.3 ns after a 32-code roam
jump. The drawn CTLE settles within 7.2 ns after a `long` or `cal` change,
at ff. All of these are well inside the 40 ns of settling that the discard
window allows.

![Channel loss](doc/plots/channel_loss.png)

![Eye at the CTLE output, long channel, tt](doc/plots/eye_long_tt.png)

![Training on the model, long channel, tt](doc/plots/training_long_tt.png)

![Monitor scan on the model, long channel, tt](doc/plots/scan_map_long_tt.png)

![Bathtub on the model, long channel, tt](doc/plots/bathtub_long_tt.png)

Every plot is made by `scripts/plots.py` (`make plots`). The channel plot
comes from the board model, the eye from the `lane` run at tt of the
sign-off run above (CTLE extracted, the rest schematic, with the codes the
logic found on the model), and the training trace, the scan map and the
bathtub from the model at tt with its parameters from that run's `model`
bench. The training trace shows the CTLE choice with both scanned areas.

## CTLE layout

The CTLE is the one block drawn so far. `layout/ctle.tcl` places the kit's
devices with Magic's device generators and wires them with explicit paint
and contacts: stage 1 in the lower row and stage 2 in the upper row, both
mirrored about one vertical axis, with the input pairs split ABBA and the
degeneration network and its switches on the axis. Every device has its
own guard ring. All nets run on metal4 tracks in one channel between the
rows, and the channel is mirrored about the axis too, so the P and N net
of each pair carry the same wiring capacitance within 2 % (the `sh1` pair
within 8 %, `doc/notes/ctle-layout-symmetry.md`).
`make layout` writes `build/gds/ctle.gds` and the picture below.

![CTLE layout](doc/plots/ctle_layout.png)

`signoff/ctle.toml` holds the block alone: DRC in the kit's KLayout deck
and Magic's full rules, LVS against `cells/ctle.sch`, the
capacitance-only extraction, and the peaking rows at every corner with the
five slicers as load. Its run passes every check: no DRC error in either
deck, LVS matches 77 devices and 11 ports, and the block covers
172,444 um² with 2,156 fF of extracted wiring. The planted layout fault
below is caught by LVS.

| Figure (five slicers as load) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Peaking, long setting, schematic / extracted | ≥ 12 dB | 18.3 / 18.2 | 19.3 / 18.7 | 15.5 / 16.0 |
| Peaking, short setting, schematic / extracted | ≤ 4 dB | 1.7 / 2.1 | 2.8 / 3.2 | 0.8 / 1.2 |
| Output common mode, extracted | 1.26 to 1.34 V | 1.316 | 1.294 | 1.306 |

The long setting's capacitors grew by 30 % after the clean-clone run, so
that the long setting holds 12 dB with low resistors and capacitors at
ss (`doc/notes/ctle-peaking-low-passives.md`). The figures above are
from that change: the schematic ones from
`signoff sim signoff/ctle.toml ctle --schematic`, the extracted ones and
the block's area from `signoff run signoff/ctle.toml`. Each peaking
figure is the worse of the two monitor clock states. The CTLE peaking
rows of the results table still come from the clean-clone run before the
change.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics |
| `layout/` | The CTLE's layout as a Magic Tcl script |
| `spice/` | Levels above the leaves, hand-written SPICE (`slicer`, `monitor`, `pi_cdr`, `pi_mon`, `deser`, `rx_lane`), and `front_end`, the include deck of pads, termination, bias, CTLE and five loaded slicers that the benches share |
| `board/` | The board channel (coupled RLGC ladder and coupling capacitors), used by benches only |
| `rtl/` | The logic in synthesisable SystemVerilog |
| `flow/` | The logic's OpenROAD flow configuration, its SDC and the small Tcl steps it adds |
| `tb/` | The logic's Verilator testbench (around a stand-in lane and around the model) and its Icarus reset test |
| `model/` | The real-number lane model and its Verilator runner (`model/README.md`) |
| `benches/` | Plain ngspice decks |
| `scripts/` | Command benches, characterisation, measurements and plots |
| `tests/` | pytest of every measurement the project writes, test cases and the planted faults |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `crossings/` | Short benches at the crossed corners, outside CI (`make crossings`) |
| `doc/` | Interfaces, the design review table, design notes and plots |

## Running it

The tools come with the machine: ngspice, xschem, Magic, Netgen, KLayout
(and its Python module, for the layout picture), Verilator, Icarus Verilog,
the SKY130 kit under `$PDK_ROOT`, Python 3 and `signoff`.
`signoff` is the project's sign-off tool. It runs the benches at the
typical, slow and fast corners and holds every figure to the specification.
Only its last line, `SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

Set up and run the lane at the typical corner on the long channel (the
logic trains on the model first, then the transistor lane runs):

    python3 -m pip install -r requirements.txt && make lane

Set up and run exactly what CI runs (netlists, the CTLE's GDS, unit tests,
then `signoff run` on every configuration in `signoff/`, `ctle.toml` and
`saascan.toml`):

    python3 -m pip install -r requirements.txt && make test

On 8 cores a clean-clone `.ci/run` took 62 minutes
(`doc/notes/ci-run-time.md`).

One bench at one corner while designing:

    signoff sim signoff/saascan.toml ctle --corner tt

After a whole sign-off run, `make plots-signoff datasheet` draws the eye at
every corner from that run's lane benches and then writes the datasheet and
the table above.

Other targets: `make layout` (the CTLE's GDS and its picture), `make logic`
(the logic bench), `make model-sim` (the model runner), `make plots` (every
plot in `doc/plots/` from the tt runs of the `model` and `lane` benches, by
`scripts/plots.py`) and `make crossings`.

The logic also goes through the kit's stock OpenROAD flow on sky130hd
(`flow/config.mk` and `flow/constraint.sdc`). The `flow` bench
(`scripts/flow.py`, or `make flow` by hand) reads the unchanged `rtl/*.sv`
through Yosys's slang front end, runs the flow in `build/flow`, and then
times the routed block in two OpenROAD sessions with one corner loaded in
each (ss at 100 °C and 1.60 V, then ff at −40 °C and 1.95 V), on the
flow's own extracted parasitics (`6_final.spef`) and with a 5 % derate.
Nothing under `build/flow` is kept. `make flow-plot` draws the routed
block to `doc/plots/logic_routed.png` with `scripts/plot_layout.py`.
In `signoff sim signoff/saascan.toml flow` (routed layout, extracted
parasitics) the block routed with no DRC or antenna violations, 8,772
cells (6,868 without taps, 901 of them registers) in a 379 × 379 µm core.
Hold held at both corners (+0.376 ns slow, +0.102 ns fast), but setup
missed by 12.91 ns at the slow corner and by 0.89 ns at the fast one.
The misses are listed in `signoff/pending` and in
`doc/notes/flow-slow-setup.md`. That run took 26 minutes of wall time
and 59 minutes of CPU time on 4 cores.

Each sign-off run also plants four faults, one at a time, in a copy of the
project and checks that a row or a check catches each one:

| Fault | Patch | Caught by |
|---|---|---|
| Gearbox pairs the monitor bit with the wrong data bit | `tests/faults/logic_gearbox_pairing.patch` | the logic bench |
| Edge mixer turned a quadrant the wrong way | `tests/faults/circuit_model_edge_rotation.patch` | the model's CDR lock range |
| Bandgap emitter ratio 4 instead of 8 | `tests/faults/circuit_bandgap_emitter_ratio.patch` | the CTLE output common mode |
| CTLE long-setting switch gate drawn to vss | `tests/faults/layout_ctle_long_switch.patch` | LVS of the drawn CTLE |

Figures not yet met, and parts of the specification not built yet, are
listed with their reason and best figure in `signoff/pending`, which CI
prints.
