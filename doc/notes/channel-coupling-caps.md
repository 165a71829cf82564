# Channel transient cost and the coupling capacitors

## What failed

A 176 ns transient of the long trace alone, with 0.4 Vppd square waves on all three pairs and the receive side returned to 1.1 V, took 582 s at `tran 2p`. It needed 14 to 19 Newton iterations a time step, although the channel is linear. The same ladder with its receive side at 0 V and the transmitters centred on 0 V took 2 iterations a step.

## Cause

The 100 nF coupling capacitors carried the DC difference between the transmit and receive common modes. Their trapezoidal companion source is 2C/h times that voltage, about 2e5 A at h = 1 ps and 1.1 V. Round-off on that current is far above `abstol` (1 pA), so the inductor branch currents of the quiet lines never meet the convergence test and ngspice iterates until it gives up and cuts the step.

## Fix

Bench transmitters drive the channel at the termination's common mode (1.1 V) and start at zero differential, so the coupling capacitors sit near 0 V. The same 6 ns run then takes 2 iterations a step.

| run (6 ns, `tran 2p`, long trace) | iterations a step | CPU s |
|---|---|---|
| transmitters centred on 0 V (victim 0.4 Vppd, aggressors quiet), receive side at 1.1 V | 19 | 21.5 |
| transmitters at 1.1 V common mode, starting at a bit level (0.2 V across the capacitors) | 5.9 | 4.6 |
| transmitters at 1.1 V common mode from zero differential | 2.0 | 1.6 |

With the capacitors near 0 V, the long trace costs about 0.35 ms a time step with KLU (1,617 equations), which is the figure to add to the lane's own cost per step.
