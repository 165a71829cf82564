# Monitor threshold: the 3 mV stretch step

## What is missed
The stretch row asks for a largest threshold step of 3 mV. The clean-clone sign-off run on the
drawn CTLE read 5.09, 5.09 and 5.39 mV at tt, ss and ff (`grid.thr_step_max_mv`, schematic
monitor behind the extracted CTLE).

## Why the DAC cannot reach it
The threshold DAC has 6 bits, 64 codes and 63 steps, and its span must reach ±150 mV at the
CTLE output at every corner. Even a perfect DAC then needs 300 mV / 63 = 4.76 mV a step. A
3 mV step over 63 steps spans only 189 mV, so either the ±150 mV rows or the 3 mV stretch row
fails, whatever the circuit. Spread of `vref` and DNL only widen the gap (the architecture's
budget puts the largest step at up to 5.65 mV).

Reaching 3 mV needs about 101 steps, so a seventh bit, or a second range in which the scan
reads a narrower span. Both change the port of a block that the specification fixes at 6 bits,
and a fine range would give the stretch row a step measured on a span the ±150 mV rows do not
hold. Neither is built, and the row stays pending as a stretch row that gates nothing.
