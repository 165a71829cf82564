# Slicer noise bench: the retimed bit read too early at ss

## What failed

At ss every decision that changed the latch showed the retiming flip-flop's output between the
rails, so even the 1 mV step counted as late and the bench stopped.

## Cause

The bench read the flip-flop 300 ps after its clock edge. Its clock-to-q at ss is about 300 ps
(edge at 0.85 ns, output through half supply at 1.15 ns), so the read caught it half way.

## Fix

The flip-flop's output is read 900 ps after its clock edge, just before its next edge. The
slicer's own decisions are read 980 ps after the source's clock edge, just before the next one,
for the same reason: at tt a decision within a microvolt of the threshold was still between
the rails 600 ps after the edge, and the threshold search stopped there.
