# Macro area over budget

The first complete tatrim was 913.9 x 733.8 um, 0.671 mm2, against the budget of 0.6 mm2.

## Cause

The leaves then held 551,000 um2, so 0.6 mm2 left 49,000 um2 for the spine, the gaps and every mismatch of outlines. The loop was drawn at 862.5 x 214.5 um (185,000 um2) against a plan of about 130,000 um2. Under the sections' row it set the width and added 214.5 um of height to q193's 505.4 um, and no other placement of that strip met the budget either.

## Fix

The loop was drawn again at 841.7 x 138.2 um (116,300 um2), and the strip above the highest section for the pins and the vss bar went from 9 to 7 um. The macro is now 913.9 x 655.6 um, 0.599 mm2.

| Block | Outline (um) | Area (um2) |
| --- | --- | --- |
| biquad_q193 | 399.3 x 505.4 | 201,760 |
| biquad_q071 | 219.5 x 366.7 | 80,473 |
| biquad_q052 | 219.5 x 379.5 | 83,290 |
| tuning_loop | 841.7 x 138.2 | 116,330 |
| bias | 42.0 x 15.0 | 628 |
| tatrim | 913.9 x 655.6 | 599,100 |

The margin is under 1,000 um2, so a loop that grows by more than about 1 um in height takes the macro over again.
