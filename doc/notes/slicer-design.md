# Slicer and monitor comparators

The slicer is a StrongARM comparator (`strongarm`) followed by an SR latch (`sr_latch`),
with the offset trim DAC driving an auxiliary input pair. The monitor (`strongarm_mon`) adds a
second auxiliary pair for the threshold DAC. Both evaluate while `clk` is high and hold both
outputs high while it is low.

## Devices

| Device | Size | Reason |
|---|---|---|
| Input pair M1, M2 | `nfet_01v8_lvt`, 8 x (1 um / 0.15 um) | LVT keeps the tail out of triode at a 1.26 V input common mode |
| Trim pair M11, M12 | `nfet_01v8_lvt`, 2 x (1 um / 0.15 um) | same fingers as the input pair, so its gm is exactly 1/4 of it |
| Threshold pair M13, M14 (monitor) | `nfet_01v8_lvt`, 8 x (1 um / 0.15 um) | an exact copy of the input pair |
| Tail M0 | 6 x (2 um / 0.15 um), 9 x in the monitor | shortens the common droop; the monitor splits its tail over two full pairs |
| Cross-coupled NMOS M3, M4 | `nfet_01v8_lvt`, 3 x (1 um / 0.15 um) | regenerates from the 0.9 V common droop at ss (see slicer-clock-to-q) |
| Cross-coupled PMOS M5, M6 | 1.5 um | holds the high side |
| Output resets M7, M8 | 2 um | restore a grounded output well within the 500 ps reset phase at ss |
| Drain resets M9, M10 | 3 um | precharge `x` and `y` to `vdd` by the clock edge at ss (see slicer-precharge) |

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

`sr_latch` keeps one inverter on each input, so the comparator outputs see only an inverter
whose input is high and output low at every clock edge, whatever the latch holds. Loading the
comparator straight with the latch gave tens of mV of hysteresis (see slicer-latch-hysteresis).
The inverter output drives the pull-down of the opposite latch node, and a second inverter
drives the pull-up of its own node, with minimum-width keepers holding the state while both
inputs are high. The slicer ties `s` to `outn` and `r` to `outp`, so `q` is high for an input
above the threshold. `q` falls two gates and rises three gates after the comparator decides.
`q` is loaded by 8 fF in the testbenches (deserialiser flip-flop input of about 5 fF plus 3 fF
of wire).

| Device | Size | Reason |
|---|---|---|
| First inverters M3 to M6 | PMOS 2 um, NMOS 0.42 um | high trip point, so they switch early on the falling output |
| Pull-downs M7, M8 | 2 um | one gate after the comparator |
| Second inverters M13 to M16 | 1 um, 1 um | drive the pull-ups |
| Pull-ups M1, M2 | 2 um | 8 fF on `q` |
| Keepers M9 to M12 | 0.42 um | set and reset win without a fight |

## Kickback

During evaluation the drains of the input pair fall from `vdd` to ground within about 60 ps, and
the gate-drain capacitance of the 8 um input devices couples that step onto the CTLE outputs.
Most of it is common mode. The differential part comes from the imbalance while one side
regenerates, and it is largest when the monitor sits at an extreme threshold and fires close
to the even data slicer. The `kickback` bench (`scripts/kickback.py`) measures it in the lane's
arrangement: the CTLE in its long setting, biased by rx_bias, drives the five slicers, and
each clock comes through its own `clkbuf`. The CTLE inputs are held at a DC level around
1.1 V from 50 ohm a side.
It bisects the line level at which the even data slicer changes its decision, first with the
monitor idle (clock held low) and then with the monitor firing at roam offsets of -16 to +16
codes at threshold codes -32 and +31, and prints the largest shift at the slicer input.

Each roam fires the monitor for two cycles and reads the second, because the lane holds one
roam for a whole scan point and the first firing after a change moves the threshold
differently. The odd data and edge slicers are trimmed to +31 so they decide firmly. Roam is
swept at 8 codes, then at every code between the worst one and its neighbours. The reasons
are in slicer-kickback.

## Results (schematic)

Clock-to-Q is taken from `clk` at the comparator (50 %) to `q` (50 %), with the input
alternating between +2.5 mV and -2.5 mV from a 500 ohm, 60 fF source, the clock coming from
`clkbuf`, and is the worse of the rising and the falling `q`. Current is the supply current of
one comparator with its latch and its `clkbuf` at 1 GHz.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Clock-to-Q, slicer, 5 mV, 1.26 / 1.30 / 1.34 V | 184 / 184 / 184 ps | 242 / 242 / 242 ps | 142 / 142 / 142 ps | 250 ps at ss |
| Clock-to-Q, monitor, 5 mV, 1.30 V | 187 ps | 247 ps | 143 ps | 450 ps |
| Least clock-to-Q, monitor, 600 mV | 104 ps | | 79 ps | hold at roam -16 |
| Hysteresis, every +-0.5 mV cycle against the latch state, 1.26 to 1.34 V | none | none | none | |
| Current, slicer / monitor | 0.29 / 0.35 mA | 0.29 / 0.35 mA | 0.30 / 0.36 mA | |
| Data slicer threshold shift, `kickback` bench | 1.33 mV | 1.44 mV | 2.19 mV | 3 mV |

The previous design (buffered NAND latch, 1 um drain resets) gave 309, 398 and 247 ps on the
same clock-to-Q testbench and 0.32 mA at tt.
