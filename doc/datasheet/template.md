# saascan datasheet

saascan is a 2 Gb/s NRZ receiver slice on SKY130. It takes a differential
pad pair to a 16-bit word at 125 MHz, trains itself from power-up, and
carries an eye monitor that maps the bit error rate around the data sample
while traffic runs. One slice serves a short (4 dB at 1 GHz) and a long
(14 dB) board trace, and it picks its CTLE setting from the scanned eye.

{{block_diagram}}

The receiver is half-rate and bang-bang. Four StrongARM slicers take the
even and odd data and edge samples, and a fifth slicer, the monitor, roams
in phase and threshold around the even data sample. Two interpolators make
the slicer clocks from 1 GHz quadrature inputs. The logic widens the
deserialiser's words, runs the CDR loop, the offset calibration, the PRBS
checker, the eye scan and the power-up sequencer, and holds the registers.

## Operating conditions

{{corners}}

## Pins

The slice's own pins are below. Every other net runs between the analog
lane and the logic inside the slice.

{{pins}}

The levels named above are these (from `doc/interfaces.rst`):

{{levels}}

## Register map

The register port is synchronous to `clk_word`, with a register on every
input and on `reg_rdata`. A write takes effect at the second rising edge
after the host drives it, and the data of a read leaves after the second
edge and holds for one cycle. Fields not listed read as zero. `doc/interfaces.rst` gives
the scan and calibration details behind each field.

{{registers}}

## Modes

In normal operation the host sets `run` in CONTROL and the sequencer below
trains the lane and ends in TRAFFIC. The CTLE then sits in the setting whose
scanned eye area was larger, which STATUS bit 11 shows with both areas in
AREA_SHORT and AREA_LONG. The `long` setting peaks for the long trace and
the short setting for the short one. In `cal` the CTLE's inputs are cut
from the line and tied to its common mode, so the slicers see zero input
while their offsets are trimmed.

The eye scan runs over the grid that SCAN_ROAM, SCAN_THRESHOLD and
SCAN_STEP describe. Host-paced (`scan_free` clear), it holds each point's
count in SCAN_RESULT with `scan_ready` set and waits for the host to read
it, so the host can build the whole BER map. Free-running, it goes straight
on and only counts the eye area, which is how the sequencer compares the
two CTLE settings. The scan never disturbs traffic, because the monitor has
its own slicer and interpolator.

The PRBS checker locks itself to PRBS7 or, with `prbs31` set, to PRBS31,
and counts bits and errors in 32-bit counters (PRBS_BITS, PRBS_ERRORS) until
`prbs_clear`. With `manual` set the sequencer stays idle and every code
comes from the registers, which serves bring-up and debug.

## Power-up sequence

{{states}}

{{power_up}} The settle time covers the charging of the board's coupling
capacitors through the termination's centre-tap buffer. On the model with
the parameters of each corner, the sequence reaches TRAFFIC after:

{{training}}

## Specification

Every figure below comes from {{runs}}. The column "Figure from" says
what was simulated. A model row comes from the real-number model with its
parameters characterised at the same corner by the `model` bench. A
schematic row comes from the transistor netlists with estimated wire
loads, except for the blocks it names as extracted, which are simulated
from the capacitance extraction of their drawn layout. Each corner's cell
gives the worst value at that corner (over both monitor clock states, or
over the mismatch samples), and the margin is the distance inside the
limit at the worst corner, negative outside it. A dash is a corner the row
is not held at.

{{spec_main}}

The CTLE alone, as drawn, with the five slicers as its load:

{{spec_ctle}}

{{ctle_layout}}

## Energy by block

The receive energy is the average power of the slice's supply over the
compared bits of the long-channel `lane` run at tt, divided by 2 Gb/s, with
the bench's sources outside it. The lane splits it by supply branch:

{{energy}}

## CDR and error-rate estimate

The jitter tolerance is a Gaussian estimate over the margin of every
decision on the model, so it depends on the slicer noise and random jitter
that it assumes. These are printed beside it by the `model` bench:

{{cdr}}

## Settling

The grid bench's clock-path transient gives the settling after each kind of
code change. Every one must fit inside the settling that the DISCARD window
allows before the scan counts.

{{settling}}

## Logic flow

{{flow}}

## Pending items

These items of `signoff/pending` are still open, each with its reason and
best figure.

{{pending}}

## Plots

{{plots}}
