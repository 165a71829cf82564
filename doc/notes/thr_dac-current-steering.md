# thr_dac: string replaced by binary current steering

## What failed
The resistor-string DAC met its static figures, but its 543 string units and two 126-device selector trees made every transient that contains the monitor slow. One transient of the threshold grid took about 6.8 s, and the grid's threshold half took 14 minutes for half the codes.

## Design
A small amplifier forces `vref` across twelve 25 kOhm high-po units, so 4 uA flows in the reference branch (`vref`/R). One more unit above them puts the branch top (`target`) at 13/12 `vref`, 1.30 V nominal, which is the output common-mode target. A PMOS copy of the branch current drives a diode of four sink units, so the sink unit carries 1 uA. Six binary cells (1 to 32 units) steer their current through nfet switch pairs into two loads of nine units in parallel, and each output also sees one 25 kOhm unit to the midpoint `mid`. A second amplifier senses `mid` against `target` and drives the PMOS that feeds the common load node `top`, so the output common mode stays on the target for every code. `b[5]` drives its cell with the opposite sense to the other bits, which turns the two's complement code into offset binary. One extra unit is always steered to `outp`, so code 0 gives zero differential.

The step is 2 Iunit times the load, and Iunit is `vref` over the chain with a device ratio of 1/4, so the step is `vref` times a ratio of resistors of the same width. All resistors are long (over 20 um) so that the heads are a small and equal share, which is the lesson of `thr_dac-string-ratio.md`. Both amplifiers are Miller compensated (0.5 pF and 0.3 pF). A first cut with 0.13 pF of compensation and larger mirror gates oscillated near 2 MHz after power-up, and the present sizes settle with no ringing. Each output carries a 1 pF MIM capacitor against the comparator's kickback.

## Results
Standalone sweep of all 64 codes by `op`, with `rx_bias` for `vbn` and `vref`, loaded by `strongarm_mon` (clock low, inputs at 1.30 V):

| Corner | Step (DAC output) | Span (DAC output) | DNL | Output common mode | Current |
|---|---|---|---|---|---|
| tt | 4.572 mV | -146.3 to +141.7 mV | < 0.001 LSB | 1.298 V | 84 uA |
| ss | 4.524 mV | -144.8 to +140.2 mV | < 0.001 LSB | 1.282 V | 72 uA |
| ff | 4.595 mV | -147.0 to +142.4 mV | < 0.001 LSB | 1.301 V | 97 uA |

The step moves by -1.1 % and +0.5 % from tt, mostly with `vref`. The cell has 46 transistors, 17 resistors and five MIM capacitors. A power-up run (supply ramped in 200 ns, 3 us) settles with no oscillation at tt, ss and ff.

After a code change the output settles to 0.1 LSB (0.46 mV) within 18.7 ns at ss, for a full-scale change with the monitor clocked at 1 GHz (5 ps time step). The eye scan must therefore wait 20 ns after every threshold code change before it counts.

## Input-referred step
The DAC output step is not the monitor's input-referred step. The threshold pair of `strongarm_mon` is the same size as the input pair, but in the clocked comparator it weighs about 1.15 times as much as the input pair, which is driven from 400 Ohm. At ff, codes 0 to 7 give an input-referred step of 5.26 mV with a 2.5 ps or a 5 ps time step, against 4.595 mV at the DAC output. The DAC step was set to 4.57 mV so that the `grid` bench keeps margin on the 150 mV span at ss, where the ratio is lowest, while the largest step stays under 6 mV. The `grid` bench measures the input-referred figures.
