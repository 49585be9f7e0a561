# CM margin of the drawn biquad_q193

The stability bench on the extracted biquad_q193 read pm_cmfb of 34.3 deg at ff_cold and 37.3 deg at ff_hot (signoff run at 38caf0d) and 34.7 deg at tt with a 42 MHz crossover (after the start-up guard, commit c1e2019), against 45 deg. The worst case is channel code 5 with trim code 15 at every corner.

## Cause

The extraction puts 0.16 pF of wiring on the CM sense node, beside the gate of the 30/1 CMFB pair device. The 20 kohm sense network then sees about 0.35 pF to ground against 0.4 pF of bypass. This is a pole near 11 MHz and a zero near 20 MHz, about 17 deg of lag at the crossover. Halving the zero resistor of the dominant CMFB node, alone, moved the crossover down but not the margin, because the zero moved up with it.

## Fix

The bypass capacitors go from 0.2 pF to 1 pF each, which moves the sense doublet below 5 MHz, and the CMFB zero goes to 3.1 kohm with 11 pF, so it stays near 4.7 MHz with a lower crossover.

Stability bench at tt, extracted biquad_q193, worst case over codes 5 and 10 and trim codes 0 and 15 (`signoff sim signoff/tatrim.toml stability --corner tt`, one copy of the tree each):

| Zero resistor | Zero capacitor | Bypass, each | pm_cmfb | CM crossover | q193 pm_diff |
|---|---|---|---|---|---|
| 4.7 kohm | 7.2 pF | 0.2 pF | 34.7 deg | 42.2 MHz | 71.9 deg |
| 2.35 kohm | 7.2 pF | 0.2 pF | 27.2 deg | 25.5 MHz | 69.8 deg |
| 2.35 kohm | 14.4 pF | 0.2 pF | 37.1 deg | 23.9 MHz | 69.8 deg |
| 3.1 kohm | 11 pF | 0.2 pF | 39.1 deg | 30.3 MHz | 69.8 deg |
| 3.1 kohm | 11 pF | 0.5 pF | 47.5 deg | 33.6 MHz | 69.8 deg |
| 2.35 kohm | 14.4 pF | 0.5 pF | 47.9 deg | 25.5 MHz | 69.8 deg |
| 3.1 kohm | 11 pF | 1 pF | 49.1 deg | 36.2 MHz | 66.7 deg |

The last line was built first. The heavier output load costs the differential loop 3 deg.

At ss_cold it read 42.4 deg, the worst case again at code 5. Three further variants, each in its own copy of the tree (`signoff sim signoff/tatrim.toml stability --corner ss_cold`, run folders /work/runs/stab_vg, stab_vh and stab_vi, not kept):

| Change from the 3.1 kohm, 11 pF, 1 pF build | pm_cmfb | CM crossover | q193 pm_diff |
|---|---|---|---|
| none | 42.4 deg | not kept | 60.6 deg |
| zero 2.35 kohm with 15.9 pF | 37.2 deg | 20.2 MHz | 58.7 deg |
| CMFB mirror and diode 6/1 in place of 6/2 | 48.0 deg | 28.6 MHz | 58.7 deg |
| both | 42.0 deg | 20.0 MHz | 58.7 deg |

The 6/2 mirror's diode node, with the two 30/1 pair drains on it, was the next pole above the crossover. The mirror went to 6/1, with the 3.1 kohm, 11 pF zero and the 1 pF bypass capacitors. The crossings later moved the zero capacitor to 33 pF and the bypass capacitors to 2 pF (doc/notes/crossing-margins.md). Its smaller area raises the CMFB amplifier's offset, which the offset and trim benches' common-mode prints follow on the mismatch samples.
