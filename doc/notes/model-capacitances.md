# Section capacitances for the model

The model bench first measured each section's capacitance matrix with every pin at 0 V, less a bare amplifier measured the same way, so that only capacitance was left. At tt the model then read 0.5 to 0.7 % below the transistors at every code. At ss_hot the fit stopped: the output load of biquad_q193 came out at -0.08 pF.

## Cause

At 0 V the junctions sit at zero bias, and the output drivers of fd_amp are wide. The schematic amplifier's outputs read 3.55 pF and 3.19 pF at zero bias, while the whole extracted section read 5.34 pF there. With C2 (2.03 pF at ss) taken out as well, less than nothing was left. The extraction gives the drawn amplifier its own, smaller drain areas, and zero bias magnifies the difference.

## Fix

The capacitance run keeps the supply up and every node at its operating DC, with the bias pin tied to vdd and vtune to vss. Every device is off (the deck draws 0.05 uA at tt and 0.22 uA at ss_hot), and the junctions sit at their operating bias. At ss_hot the amplifier alone then reads 2.68 pF on each output, and biquad_q193's output load is 0.35 pF. The bench refuses a run in which the sections draw more than 5 uA.

The CI run of commit a32b060 then stopped the model bench at ff_hot, where the off devices leak 12 uA at 85 C and 1.98 V. A run there with the limit raised gave an amplifier-input load of -0.78 pF and an output load of -0.65 pF, because the leaking devices couple the nodes of the section and of the bare amplifier differently. The capacitance run is therefore made at 27 C at every corner. Only the junctions differ from their value at the corner's temperature, by a little.

## Runs

`signoff sim signoff/tatrim.toml model` at tt, ss_hot and ff_cold on the tree before commit dbd8d5c (run folders /work/runs/model_*, not kept), and the biased deck by hand at ss_hot.

| Capacitance run | tt | ss_hot | ff_cold |
|---|---|---|---|
| all pins at 0 V | -0.49 to -0.71 % | fit stopped | not run |
| operating DC, bias off | -0.93 to -1.12 % | -0.39 to -0.63 % | -1.19 to -1.32 % |

The figures are the model's f-3dB against the transistors' at codes 5 to 10. The biased run reads slightly further from the transistors at tt, and we keep it because it is the one that holds at every corner.
