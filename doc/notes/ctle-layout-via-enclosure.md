# CTLE layout: via1 enclosure on one-micron fingers

## What failed

The first complete `ctle` layout failed Magic's full rules with 32 markers of via.5a/via.4a (metal1 overlap of via1 under 0.03 um in both directions). The KLayout deck passed it. Every marker sat on the diffusion columns of the one-micron switch drivers (`MLN`, `MCN`, W = 1 um, one finger), in the first `signoff run signoff/ctle.toml`.

## Cause

Each diffusion column gets a via1 area as tall as its finger allows, up to 1.2 um. On fingers of 2 um and more that area holds two or more cuts, and the via area itself carries metal1 far enough past the end cuts. On a one-micron finger it shrinks to the minimum 0.26 um square with a single cut, whose extra 0.03 um must come from the metal around it. The kit PCell's contact column is only 0.23 um wide, so it left the corners of that band bare at both ends of the via.

## Fix

`layout/ctle.tcl` now paints metal1 0.06 um past each column via along the column, and the gate via's metal1 pad is 0.32 um wide. The next run had no via.5a marker, and the closest metal1 to the gate contacts stays 0.15 um away.
