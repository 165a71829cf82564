# CTLE layout: MIM spacing to the top plate's own metal3

## What failed

After the stages were mirrored about one axis, `signoff run signoff/ctle.toml` failed drc with one KLayout marker (capm.2b_a, 1.2 um from a MIM bottom plate to unrelated metal3) and six Magic markers (capm.11, 1.34 um from the MIM to unrelated metal3), all beside `CS1`, the capacitor on the axis.

## Cause

Each MIM's top plate leaves on metal4 and drops to a metal3 riser through a via3 beside the capacitor. That landing was only 1.0 um from the bottom plate. For a MIM the riser of its own top plate counts as unrelated metal3, because it belongs to the other terminal.

## Fix

The risers of both plates now sit at least 1.8 um from the plate's edge. Both decks then passed with no marker, and LVS and the spec rows were unchanged.
