# MIM grid straps too close to the capacitors

The first drawing of biquad_q071 with its capacitors as interleaved unit grids passed LVS and its gain row, but `signoff run signoff/biquad_q071.toml` failed DRC in Magic's deck with 89 errors of capm.11 (a MIM capacitor at least 1.34 um from unrelated metal3). KLayout's deck passed.

## Cause

Each strap channel between two lines of units carried its met3 strap 1.0 um above the capm edge of the line below. Half of the units beside a channel belong to the other capacitor, so the strap is unrelated metal3 to them, and 1.0 um is short of 1.34 um.

## Fix

The channel went from 5.0 to 5.6 um, with the met3 strap 1.5 um from the line below and 3.1 um from the line above, and the met4 strap moved up with it. Both sections are clean in both decks since.
