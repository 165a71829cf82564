# Slicer and monitor comparators

The slicer is a StrongARM comparator (`strongarm`) followed by a NAND SR latch (`sr_latch`),
with the offset trim DAC driving an auxiliary input pair. The monitor (`strongarm_mon`) adds a
second auxiliary pair for the threshold DAC. Both evaluate while `clk` is high and hold both
outputs high while it is low.

## Devices

| Device | Size | Reason |
|---|---|---|
| Input pair M1, M2 | `nfet_01v8_lvt`, 8 x (1 um / 0.15 um) | LVT keeps the tail out of triode at a 1.26 V input common mode |
| Trim pair M11, M12 | `nfet_01v8_lvt`, 2 x (1 um / 0.15 um) | same fingers as the input pair, so its gm is exactly 1/4 of it |
| Threshold pair M13, M14 (monitor) | `nfet_01v8_lvt`, 8 x (1 um / 0.15 um) | an exact copy of the input pair |
| Tail M0 | 4 x (2 um / 0.15 um), 6 x in the monitor | the monitor splits its tail over two full pairs |
| Cross-coupled NMOS, PMOS | 3 um, 1.5 um | regeneration |
| Output and drain resets | 2 um, 1 um | restore every node within the 500 ps reset phase at ss |

The auxiliary pairs are wired crosswise: the device driven by `auxn` (or `thrn`) shares its
drain with the `inp` device. A positive `auxp - auxn` or `thrp - thrn` therefore raises the
threshold, so both DACs should make `outp` above `outn` for a positive code. Because the
threshold pair is a copy of the input pair at the same common mode and shares its tail and
drains, the comparator balances exactly when `inp - inn` equals `thrp - thrn`, whatever the
corner. The monitor's threshold is then the threshold DAC's own differential output, and its
span spread is the DAC's alone. The trim pair is a quarter of the input pair, so the trim
DAC's 5.2 mV a code becomes 1.3 mV at the input for small codes. At full scale the trim pair
is driven with +-160 mV and its large-signal gm falls a little, which the trim search does not
care about because it needs only monotonic codes.

## Latch

`sr_latch` buffers each input with two inverters before the NAND pair. Without them the latch's
state loaded the comparator outputs unequally and gave tens of mV of hysteresis (see
slicer-latch-hysteresis). The slicer ties `s` to `outn` and `r` to `outp`, so `q` is high for an
input above the threshold. `q` is loaded by 8 fF in the testbenches (deserialiser flip-flop input
of about 5 fF plus 3 fF of wire).

## Kickback

During evaluation the drains of the input pair fall from `vdd` to ground within about 60 ps, and
the gate-drain capacitance of the 8 um input devices couples that step onto the CTLE outputs.
Most of it is common mode. The differential part comes from the imbalance while one side
regenerates. The CTLE's second stage drives its output through roughly 300 ohm into about
60 fF, so a kick decays with a time constant near 20 ps. The data slicer is therefore
disturbed only when the monitor fires within about 50 ps before it. We measured the shift of
the data slicer's threshold with a monitor on the same inputs (300 ohm and 60 fF a side, tt,
monitor threshold at +-150 mV) by bisecting the data slicer's threshold with the monitor
idle and with the monitor clocked at several offsets. The results are in the table below.

## Results (schematic, hand testbenches)

Clock-to-Q is taken from `clk` at the comparator (50 %) to `q` (50 %), with the input
alternating between +2.5 mV and -2.5 mV from a 500 ohm, 60 fF source at 1.30 V, and is the
worse of the rising and the falling `q`.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Clock-to-Q, slicer, 5 mV, 1.30 V | 314 ps | 402 ps | 247 ps | 250 ps at ss (not met) |
| Clock-to-Q, slicer at ss, 1.26 V and 1.34 V | | 402 ps, 403 ps | | |
| Clock-to-Q, monitor, 5 mV, 1.30 V | 316 ps | 393 ps | 250 ps | 450 ps |
| Supply current at 1 GHz, comparator and latch with its clock inverters | 0.29 mA | 0.28 mA | 0.29 mA | |
| Data slicer threshold shift, monitor 25 ps before / together | 2.95 mV / 2.86 mV | | | 3 mV |
| Data slicer threshold shift, monitor 50 ps / 100 ps before | 1.38 mV / 0.19 mV | | | 3 mV |
| Residual offset after trim, `offset` bench, no mismatch | 1.47 mV worst of five | | | 12 mV |

Clock-to-Q misses the 250 ps row at ss by about 150 ps. About 170 ps of it is the comparator
(the outputs first droop together to about 0.9 V before the PMOS pair takes part) and about
230 ps the latch, whose falling `q` passes through both NAND gates after the two buffer
inverters. Larger devices in either stage gave only a few ps each, so a faster latch
structure is the next step.
