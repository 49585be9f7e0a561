# Model cutoff low by the sections' common mode

The first model read the transistors' f-3dB 0.9 to 1.3 % low at tt, ss_hot and ff_cold, at every code and with the same sign.

## Cause

The model took every unit's gate voltage against vcm. In the macro each resistor's channel sits where its ends sit, and the CMFB of each section holds its output a little below vcm (biquad_q193 -2.3 mV, the other two -0.75 mV at tt, from the amplifier runs). Each unit's Vgst is then higher by that much, and at Vgst near 0.25 V the unit law rises by about 0.4 % per mV.

## Fix

Every resistor of the section model takes its conductance from the gate less the middle of its own two ends, and each amplifier holds its outputs at vcm plus the common-mode offset that its open-loop run measures (`vos_cm`). The section's resistors then sit at the common mode that the transistors give them.

## Runs

`signoff sim signoff/tatrim.toml model` at each corner before and after, on the tree after commit dbd8d5c (run folders /work/runs/model_* and /work/runs/model2_*, not kept).

| Model | tt | ss_hot | ff_cold |
|---|---|---|---|
| gate against vcm | -0.93 to -1.12 % | -0.39 to -0.63 % | -1.19 to -1.32 % |
| gate against the channel's ends | -0.43 to -0.63 % | -0.20 to +0.05 % | -0.68 to -0.83 % |

Two findings of the model's review then added the channel capacitance of the on units (cg/2 at each end and -cg/6 across each resistor, cg from the gate sweep) and took the same-side coupling of the amplifier inputs off C2. With both, the model bench read -0.08 to +0.34 % at tt, +0.24 to +0.66 % at ss_hot and -0.16 to +0.24 % at ff_cold (run folders /work/runs/model4_*, not kept).
