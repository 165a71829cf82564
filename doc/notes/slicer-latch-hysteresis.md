# Slicer: SR latch hysteresis

## What failed

With the StrongARM outputs wired straight to the NAND latch, the slicer kept repeating its
last decision. A clock-to-Q testbench that alternates the input between +2.5 mV and -2.5 mV
(5 mV differential, 500 ohm and 60 fF source, tt) gave `outn` falling on every cycle, and a
static testbench with the latch preset to `q = 1` still decided high at -20 mV. Only at
-50 mV did it follow the input. Without the latch the comparator resolved +-5 mV correctly.

## Cause

A NAND input presents a load that depends on what the latch holds. With `q` low, the NMOS
driven by `s` sits between two grounded nodes and its channel is inverted, while on the
other side the stacked NMOS floats up to a threshold below its gate and is nearly off. The
two comparator outputs therefore carried about 1 fF of difference in a node of a few fF,
always in favour of the previous decision.

## Fix

`sr_latch` now starts each input with two inverters. Both first inverters see the same state
(input high, output low) at the start of every evaluation, so the comparator sees identical
loads whatever the latch holds. The static testbench with the latch preset resolves -2 mV
correctly at ss and ff. The buffers cost about 60 ps of clock-to-Q at ss.

Moving the `s` input to the bottom of the NAND stack without buffers helped at ss but still
left 5 to 10 mV of hysteresis at ff, because the set PMOS forms its channel differently in
the two states.
