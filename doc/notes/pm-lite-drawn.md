# Loop margins of the drawn low-Q sections

With biquad_q071 and biquad_q052 drawn and extracted, and fd_amp_lite as released (1.3 pF Miller capacitors, 0.2 pF sense bypass capacitors with their bottom plates on the sense node, 6/2 CMFB mirror), the stability bench read pm_cmfb of 42.4 deg at ss_cold against 45 (biquad_q052, code 10, trim 15), and 44.2 deg in biquad_q071. pm_diff held, with biquad_q052 at 52.4 deg at ff_hot, up from 50.9 deg with the estimated loads, because its outputs carry less wiring than the estimates assumed.

Stability bench, first drawing (`signoff sim signoff/tatrim.toml stability --corner C`, all three sections extracted):

| Corner | q052 pm_diff | q071 pm_cm | q052 pm_cm |
|---|---|---|---|
| tt | 55.5 deg | 53.2 deg | 51.8 deg |
| ss_cold | 55.4 deg | 44.2 deg | 42.4 deg |
| ss_hot | 57.7 deg | 51.7 deg | 50.2 deg |
| ff_cold | 52.9 deg | 50.6 deg | 49.1 deg |
| ff_hot | 52.4 deg | 50.0 deg | 48.4 deg |

## Cause

The extraction puts 0.14 pF of wiring on the CM sense node, beside the CMFB pair's gate, where the schematic's estimate held 8 fF. The sense doublet (40 kohm per side against 0.2 pF) then sits across the 18 MHz CM crossover, as it did in biquad_q193 (pm-cmfb-drawn.md). A larger bypass moves it below the crossover, but in the differential mode each output sees the bypass capacitor as load, which costs biquad_q052 its differential margin at ff_hot.

## Attempts

Each in its own copy of the tree, stability bench at the corner named:

| Miller | Bypass, each | CMFB mirror | q052 pm_diff, ff_hot | pm_cm ss_cold, q052 and q071 |
|---|---|---|---|---|
| 1.3 pF | 0.2 pF, plates turned | 6/1 | | 46.3 and 48.3 deg |
| 1.3 pF | 0.5 pF, plates turned | 6/1 | 51.2 deg | 56.1 and 57.9 deg |
| 1.3 pF | 0.35 pF, plates turned | 6/1 | 51.9 deg | |
| 1.3 pF, nulling 340 ohm | 0.35 pF, plates turned | 6/1 | 52.1 deg | |
| 1.45 pF | 0.35 pF, plates turned | 6/1 | 56.4 deg | |
| 1.35 pF | 0.35 pF, plates turned | 6/1 | 53.0 deg | 53.1 and 54.7 deg |
| 1.35 pF | 0.35 pF, plates turned | 3/1 | | 52.4 and 54.2 deg |
| 1.35 pF | 0.35 pF, plates turned | 4/1.5 | 52.9 deg | 51.2 and 53.0 deg |
| 1.37 pF | 0.35 pF, plates turned | 4/1.5 | 53.6 deg | |

"Plates turned" puts the bypass capacitors' bottom plates on the outputs. At 1.45 pF the amplifier's unity-gain frequency at ss_hot would fall to about 240 MHz in biquad_q071, below its 250 MHz budget, and its open-loop gain at ff_hot to 47.99 dB. The 6/1 mirror left a systematic output common-mode offset of 2.3 to 3.1 mV (biquad_q071's gain bench at tt, ss_hot and ff_cold), which put R2 about 0.8 % above R1 and cost the section 0.07 to 0.08 dB of gain against the 4/1.5 mirror. At 4/1.5 the mirror's diode sits at the trim loads' gate voltage and the offset is under 0.3 mV.

## Fix

fd_amp_lite takes 0.35 pF bypass capacitors with their bottom plates on the outputs, a 4/1.5 CMFB mirror, and 1.37 pF Miller capacitors.

Stability bench with the fix, all three sections extracted (`signoff sim signoff/tatrim.toml stability --corner C`, working tree of the commit that carries the fix):

| Corner | q071 pm_diff | q052 pm_diff | q071 pm_cm | q052 pm_cm | q052 unity-gain frequency |
|---|---|---|---|---|---|
| tt | 68.5 deg | 56.8 deg | 61.3 deg | 59.9 deg | 330 MHz |
| ss_cold | 66.5 deg | 56.6 deg | 53.1 deg | 51.3 deg | 316 MHz |
| ss_hot | 70.1 deg | 59.0 deg | 59.9 deg | 58.4 deg | 269 MHz |
| ff_cold | 66.4 deg | 54.1 deg | 59.3 deg | 57.8 deg | 382 MHz |
| ff_hot | 65.5 deg | 53.6 deg | 58.3 deg | 56.6 deg | 318 MHz |

biquad_q071's amplifier reads 259 MHz at ss_hot and 48.1 dB of open-loop gain into its load at ff_hot.
