# Replica ratio offset in the tuning loop

The drawn loop's own row compares the settled replica drop at codes 0 and 15 with code 6. At tt the schematic and the extraction read the same drops to within a microvolt:

| Code | Drop | Against code 6 | Ideal (25 + k)/31 |
| --- | --- | --- | --- |
| 0 | 37.741 mV | 0.80916 | 0.80645 |
| 6 | 46.642 mV | 1 | 1 |
| 15 | 60.044 mV | 1.28734 | 1.29032 |

The worst error is 0.34 % at code 0, against a limit of 0.5 %.

## Cause

The three drops fit drop(k) = 1.4834 mV (25 + k) + 0.655 mV to within 0.05 mV, so the error is a code-independent 0.65 mV added to every drop, not a slip in the chain. The loop forces the replica's top to the selected tap, so such a term is an input offset of the loop, most likely the amplifier's systematic one. The trim takes the absolute part out, but the ratio between codes keeps it.

## Fix

None is needed for the first cut. The row leaves 0.16 % of margin, and the planted fault (one step segment drawn 9 um long instead of 18.25 um) moves code 15 by 1.2 % and the figure to 1.40 %. If the margin is wanted back, the amplifier's systematic offset is the term to reduce.
