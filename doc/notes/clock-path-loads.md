# Clock path: unequal loads on the slicer clocks

## What failed
The four slicer clocks came from equal `clkbuf`s but carried very different loads. Besides its slicer, `clk_d` drove the deserialiser's 20 shift flip-flops and 15 fF of wire, `clk_db` five flip-flops, `clk_eb` one and `clk_e` none. With the lane's loads the edge clock rose 208 to 221 ps after `clk_d` at ss instead of 250 ps. Neither bench saw it. The grid bench hung one equal and outdated load (2 um and 4 um gates) on every clock, and the deserialiser bench drove its clocks from ideal sources.

## Fix
`pi_cdr` now has a second set of four `clkbuf`s on the same converter outputs (`clk_ds`, `clk_dsb`, `clk_es`, `clk_esb`), and the deserialiser hangs on those. The slicer clocks `clk_d` to `clk_eb` each drive one slicer and its wire, and every converter output drives two buffer inputs. `pi_mon` carries two dummy buffers, so its converter sees the same load and `clk_m` tracks `clk_d` at equal codes. `rx_lane` connects the deserialiser to the new branch.

The grid bench now loads each data and edge clock with a real `strongarm` and `sr_latch` (12 um clock tail, 10 um of reset devices), the monitor clock with `strongarm_mon` and its threshold DAC, and the deserialiser branch with its flip-flop clock pins (20, 5, 0 and 1 inverters of 0.84/0.42 um) and wire. It prints the spacing of `clk_e` after `clk_d` over all 64 codes (`edge_spacing_min_ps`, `edge_spacing_max_ps`), held to 250 ps plus or minus the 15 ps interpolator budget by two project rows.

The deserialiser bench feeds each clock from 50 ohm into two `clkbuf`s as in `pi_cdr`. One drives a StrongARM's clock devices and times the slicer streams, and the other drives the deserialiser. The bench prints the branch's delay behind the slicer clock as `branch_delay_ps`.

## Results
`signoff sim signoff/saascan.toml grid --corner X` (schematic) gives `clk_e` 249.2 to 253.9 ps after `clk_d` at tt, 250.5 to 254.0 ps at ss and 247.0 to 254.0 ps at ff over the 64 codes. `signoff sim signoff/saascan.toml deser --corner X` checks 339 bits at each of tt, ss and ff with no pairing or latency error, and the deserialiser branch runs 12.1 ps (tt), 14.5 ps (ss) and 10.5 ps (ff) behind the slicer clock.
