# biquad_q052 cycled at ss_cold from power-up once drawn

With all three sections drawn and their merged extractions in the macro (integ merge 159d5a6), the function bench at ss_cold (`signoff sim signoff/tatrim.toml function --corner ss_cold --samples 0 -j 1`) stopped with "v has not settled by the end of the record (0.0097 vs 0.5 +/- 0.01)": startup, function_gain and function_reject were not measured. The same run took 192 s on one core, the first function run at ss_cold with every section extracted.

## Cause

The common-mode limit cycle of design review R23 came back in biquad_q052. From 4.2 us the section's outputs sat at 0 V for about 0.9 us, jumped to vdd for under 0.2 us and fell back, a period of about 1.2 us, while biquad_q193 and biquad_q071 had settled at vcm. At the outputs' high point the start-up guard turns the fixed loads off. They return through their bias filter while the CMFB, wound up with the outputs at 0 V, holds the trim loads full on, so when the loads come back the first stage swings the outputs to vdd faster than the CMFB can unwind, and the guard fires again. At code 10, after the channel switch at 6 us, the section settled. With the capacitor scale 0.9786 lower (3db27db) the same bench settled at all five corners (4.65 us at ss_cold), so the 250 kohm filter of the schematic sat at the edge of the cycle once drawn.

## Fix

The fixed loads' bias filter goes from seven to ten segments of 55 um (250 to 357 kohm) in circuits/fd_amp_lite.sp, so that the loads return more slowly than the CMFB unwinds. Scratch runs of the function deck cut at 6.5 us, on the design of 159d5a6 (the old capacitor scale, where the cycle showed) at ss_cold, with both sections redrawn and extracted (folder /tmp/lc, not kept):

| Bias filter | biquad_q052 from 4.25 us |
|---|---|
| 7 segments, 250 kohm | cycles, outputs at 7 mV at 6 us |
| 10 segments, 357 kohm | settles, within 10 mV of vcm by about 5.3 us |
| 14 segments, 500 kohm | settles, within 10 mV of vcm by about 6.3 us |

Ten segments keep the layout's area (219.5 x 379.5 um). On the design with the fix, `signoff sim` read startup 4.65 us at ss_cold, 4.38 us at ss_hot, 3.85 us at ff_cold and 3.50 us at ff_hot, and restart 5.58, 6.03, 4.65, 6.40 and 5.08 us at ss_cold, ss_hot, ff_cold, ff_hot and tt.

## The function bench's settled tuning voltage

At tt the same change moved the start-up sequence a little, and the bench stopped with "v has not settled by the end of the record (1.28206 vs 1.27658 +/- 0.005)". vtune was still rising by about 20 mV between 4.75 and 5.75 us, and its settled value was the mean of the last microsecond before the switch at 6 us, which carried that tail. vtune settles to the same value at both codes, so the bench now takes it from the last microsecond of the record (15 to 16 us), 1.2806 V at tt. The change costs no simulated time. The bench still cannot see a start-up that ends after the switch at 6 us: such a part fails with an unsettled record, never passes.
