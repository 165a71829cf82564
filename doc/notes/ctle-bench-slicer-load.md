# CTLE bench: slicer load while the slicers evaluate

The `ctle` bench used to hold every slicer clock low, so the CTLE saw five comparators in reset. In reset a StrongARM's tail is off and its input pair sits near cut-off, which is the lightest gate load it ever shows. In the lane two of the four data and edge slicers evaluate at any instant, and for most of each evaluating half their tail and input-pair drains sit within a few millivolts of `vss`, so the input pair shows its whole gate capacitance.

The bench now freezes one instant of the half-rate cycle: `de` and `ee` evaluate, `do` and `eo` are in reset, and the monitor is run in reset and then evaluating. Every figure is printed for both monitor states and signoff judges each value. `de_tail_v` and `mon_tail_v` show the evaluating tails at 4 to 7 mV at every corner. The operating point of an evaluating comparator can come out resolved or balanced depending on the Newton path, but with the tail and drains at `vss` in both cases the input pair's load is the same, so no trim or nodeset is used to force it.

The heavier load costs little. Before the stage-1 shunt (`ctle-gain-monitor-span`), the schematic runs gave the following peaking, with the old all-reset figures from the last full sign-off run for comparison:

| Corner | Long, all in reset | Long, two or three evaluating | Short, all in reset | Short, two or three evaluating |
|---|---|---|---|---|
| tt | 15.9 dB | 15.80 to 15.84 dB | 1.4 dB | 1.23 to 1.27 dB |
| ss | 17.2 dB | 17.02 to 17.07 dB | 2.3 dB | 2.18 to 2.23 dB |
| ff | 13.1 dB | 13.01 to 13.04 dB | 0.6 dB | 0.54 to 0.57 dB |

The runs are `signoff sim signoff/saascan.toml ctle --corner X` on the schematic.
