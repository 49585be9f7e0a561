# CM loop of the drawn lite sections at the low-RC cold crossing

`make crossings` on commit 1a104da (all three sections drawn, circuits of 4a5df0b) read pm_cmfb 29.1 deg at x_ss_lorc_cold_lv (ss transistors, low resistors and capacitors, 0 C, 1.62 V): biquad_q052 29.1 deg and biquad_q071 32.4 deg at code 5, trim 15, against 45 deg. The same crossing at 1.98 V read 54.7 deg, and the five corners of the CI run of 4a5df0b 51.3 deg or more. The record of c5172d5, with both sections still schematics, read 48.5 deg there.

## Cause

Read from the loop gain of biquad_q052 at that crossing (stability bench, Middlebrook's method): the phase stays near -151 deg from 1 to 30 MHz, where at 1.98 V it recovers to -126 deg above the CMFB zero. At 1.62 V the first stage's tail sits at 1.264 V, 0.356 V below vdd, with the ib mirror's source-gate voltage at 0.844 V, so the tail source works near the edge of saturation. The common mode that R2, R3 and C2 carry from the outputs back to the amplifier inputs then moves the first stage through the tail, a path that the drawn sections' lower capacitances at the low corner make faster. The CMFB zero network (4.7 kohm and 14.4 pF) gave the loop too little gain above its zero to cross over before that lag.

## Fix

The zero resistor of fd_amp_lite goes from 4.7 to 7.0 kohm (w = 1, l = 14.4 to 21.6 um), which raises the loop's gain above its zero, now near 1.6 MHz. Each variant was a copy of the project with fd_amp_lite edited, redrawn, extracted and run through `signoff sim signoff/crossings/tatrim_crossings.toml stability` (folders under /tmp/cv, not kept). Worst CM margin of biquad_q071 and biquad_q052, in degrees:

| Zero network | x_ss_lorc_cold_lv | ss_cold | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 4.7 kohm (before) | 29.1 | 51.3 | 59.9 | 58.3 | 57.7 | 56.5 |
| 7.0 kohm | 45.3 | 54.7 | 57.0 | 57.6 | 56.0 | 58.8 |
| 9.4 kohm | 45.7 | 48.7 | 49.0 | 50.5 | 48.6 | 54.6 |
| 14.0 kohm | 34.8 | 33.3 | not run | not run | not run | 42.4 |

The figures of the first row are the CI run of 4a5df0b and the crossing record, except x_ss_lorc_cold_lv from `make crossings`. Also tried at x_ss_lorc_cold_lv: the CMFB mirror back at 6/2 (28.1 deg) and 0.5 pF sense bypass capacitors (32.7 deg). With 7.0 kohm the other six crossings read 54.9 deg or more.

Not tried: more headroom for the tail, which would need wider mirrors on ib throughout or a shorter channel, both changes of the bias that every mirror's ratio rests on.

The function bench, which is not among the crossings' benches, was run once at x_ss_lorc_cold_lv with the fix (`signoff sim signoff/crossings/tatrim_crossings.toml function --corner x_ss_lorc_cold_lv`). It stopped with an unsettled record: biquad_q193's output common mode was still 11 mV below vcm at 6 us (0.489 V, falling slowly from 0.535 V at 3.5 us) and settled at 0.504 V after the channel switch, while vtune and both lite sections had settled by about 5 us. The bench cannot see a start-up that ends after its switch at 6 us, so that crossing's start-up is not measured; the specification's corners read 3.5 to 4.7 us.

`make crossings` on commit d7dfd01 (circuits of bc33bbe) then read pm_cmfb 45.3 deg at x_ss_lorc_cold_lv and 54.9 deg or more at the other six crossings (`doc/crossings.md`).
