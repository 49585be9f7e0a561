# Overlapping via4 on the assembly's spine

The first DRC of tatrim failed in both decks: four via4.1_b errors (via4 longer than 0.8 um) and two m5.2 spacing errors in KLayout, and 16 met5.2 errors in Magic, all on the vss lines beside vtune.

## Cause

The router kept met5 of different nets 1.6 um apart but let two shapes of one net sit anywhere. A vss strap and a vtune shield then ended 0.5 um apart on the same spine line, so their via4 overlapped and the gap between their met5 was a notch.

## Fix

Shapes of one net now either overlap or keep the full 1.6 um, and a via4 is left out where another already sits on the same met5 within 1.6 um. `signoff run signoff/macro.toml --only drc` passes in both decks.
