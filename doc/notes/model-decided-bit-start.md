# Model: decided bit with a late transmitter start

## What failed

Once the model bench passed the lane's transmitter start (`+tx_delay_ps=980`),
the tt power-up on the long channel counted 304,337 `model_decision_errors`
in 603,784 decisions and printed `phase_offset_ui = -1.51`, while the logic's
PRBS checker saw no error. The short channel was the same (308,271 of
611,736, −2.29 UI).

## Cause

`Channel::decided_bit` guessed the decided bit from the sampling instant
less the main cursor's delay, and then searched one bit either side. The
guess left out the transmitter's start, so with 980 ps (almost two bits) the
search looked at the wrong three bits. The model's own error count, its
phase offset, the lock criterion's drift and the jitter margins all read
that bit. The logic's decisions never used it, so the codes found were
unaffected. The existing test moved the start by 100 ps only, inside the
search.

## Fix

The guess now subtracts the victim transmitter's start. With the simple
parameter set and the CDR held, a start of 980 ps moves every even sample
20 ps later on the fold and leaves 21 model errors in 35,672 decisions (27
with no delay), all from decisions before the first bit arrives
(`tests/test_model_runner.py`, start beyond a bit). The tt power-up then
counts 32 model errors on the long channel, as it does with no delay.
