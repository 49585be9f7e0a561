# Macro area over budget

The assembled tatrim is 913.9 x 733.8 um, 0.671 mm2, against the budget of 0.6 mm2. This is open.

| Block | Outline (um) | Area (um2) |
| --- | --- | --- |
| biquad_q193 | 399.3 x 505.4 | 201,800 |
| biquad_q071 | 219.5 x 366.7 | 80,500 |
| biquad_q052 | 219.5 x 379.5 | 83,300 |
| tuning_loop | 862.5 x 214.5 | 185,000 |
| bias | 42.0 x 15.0 | 630 |

## Cause

The leaves alone hold 551,000 um2, so 0.6 mm2 leaves 49,000 um2 for the spine, the gaps and every mismatch of outlines. The loop was planned at about 130,000 um2 and is drawn at 185,000 um2 in a strip 862.5 um wide. No placement meets the budget with that strip. Under the sections' row it sets the width and adds 214.5 um of height to q193's 505.4 um, and turned on end it is taller than q193 with both lite sections.

## Fix

None yet. With the row of sections over the loop as drawn now (spine 70.7 um with a free track after every pair, gaps of 5 um and 9 um for the pins), the macro meets 0.6 mm2 once the loop is at most about 137 um tall at its present width of 862.5 um (about 118,000 um2).
