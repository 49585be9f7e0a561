# Tap chain of unit segments

The tap chain was drawn in the schematic as two base segments of 242.6 um and fifteen steps of 18.35 um, all 10.5 um wide. In layout such a chain cannot be matched, because the base and the steps differ in length and in the number of contact heads, so R(k) is only as exact as the heads' share of each segment. The base was 24.8 steps once the heads were counted, which no whole number of segments reproduces.

## Fix

- The chain is now 40 identical segments of 10.5 x 18.25 um in one run, 25 of them below tap 0 and one for each step, so every tap is exactly 25 + k segments, heads included, and R(k) = R0 (0.75 + 0.03 k).
- 18.25 um keeps R(15) of the earlier chain. R(0) is 0.3 % higher.
- The heads are now 40 of the 40 resistances below tap 15, about 5 % of every tap (32 ohm of 592 ohm each) where the earlier chain had about 2 %. They are the same fraction at every tap, so they no longer bend R(k). The kit's continuous model gives the heads no temperature coefficient, so the chain's coefficient in simulation falls by the same 5 %, about 26 ppm/K, and the temperature share was sized on the simulated chain. The kit's binned model gives the heads -430 ppm/K, which on silicon would lower the chain's coefficient by about 22 ppm/K more than simulated, 0.13 % of cutoff between 27 and 85 C. Longer segments would cut the share of the heads only at a length of about 54 um a segment, which the area budget does not allow.

## Figures

The trim bench with the three sections extracted and the loop still from its schematic (`signoff sim signoff/tatrim.toml trim`, commit 23f2030):

| Corner | f3db_trimmed_tight before | after |
| --- | --- | --- |
| tt | 1.45 % | 1.47 % |
| ss_cold | 0.12 % | 0.25 % |
| ss_hot | 2.63 % | 2.58 % |
| ff_cold | 3.06 % | 2.97 % |

tune_headroom read 519.5, 282.9, 210.1 and 768.3 mV (tt, ss_cold, ss_hot, ff_cold), within 0.4 mV of before.
