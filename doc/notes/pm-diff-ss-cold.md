# Differential phase margin 42 degrees at ss_cold

The stability bench read 42.4 to 44.9 degrees on the differential loop of all three amplifiers at ss_cold (ss, 1.62 V, 0 C), against 50, with the loop gain crossing at 0.77 to 1.13 GHz. Every case is channel code 5 with trim code 15, where the section resistors are largest, so C2 dominates the feedback network and the feedback factor approaches one. The block runs of fd_amp had been made at code 10 only (1.5 kohm), where ss at 0 C gave 54 degrees.

## Cause

The first cut's amplifiers were far faster than the sections need. fd_amp had gm1 of 11 mS against 1.25 pF, a unity-gain frequency near 1.4 GHz, so with a feedback factor near 0.7 the loop crossed at about 1 GHz. The 300 ohm nulling resistor against 1/gm2 near 67 ohm put the left-half-plane zero near 0.55 GHz, below that crossover. Above the zero the loop gain flattens, so the crossover was pushed further out, into the output pole and the pole that the nulling resistor makes with the first-stage node. A larger Miller capacitor moved the zero down with it, which is why attempt 2 changed nothing.

## Fix

Both amplifiers were redesigned (the open-loop gain of design review R13 needed it too, see amp-gain-ff-hot.md):

- The first stage carries less current (1 mA per side in fd_amp, 0.4 mA in fd_amp_lite) into a larger Miller capacitor (1.6 pF and 1.3 pF), so the unity-gain frequency in circuit is 0.55 to 0.7 GHz for fd_amp and 0.28 to 0.35 GHz for fd_amp_lite, and the loop crosses at 0.19 to 0.45 GHz.
- The output stage carries more (1.28 mA and 1 mA per side) with wide drivers, which raises the output pole. fd_amp_lite's drivers have L = 0.35 um to keep their gate capacitance on the first-stage node small.
- The nulling resistor is sized so that the zero sits on the output pole. In fd_amp that is above the crossover. In fd_amp_lite at the slow corners the zero (375 to 382 MHz) sits slightly below a 320 to 450 MHz crossover, where the margin is still 61 degrees or more.

The output pole was located with fd_amp in biquad_q193 alone (a development testbench outside the project, the section's own triode resistors with vtune held at the 1.265 V that the macro reads at ss_cold, code 5, trim 15). With the nulling resistor at 1/gm2 (45 ohm, no zero), the loop phase lagged the dominant pole by a further 22 degrees at 251 MHz and 36 degrees at 398 MHz, so the output pole is near 0.55 to 0.6 GHz. Sweeping the resistor there gave:

| Nulling resistor | Crossover | Margin |
| --- | --- | --- |
| 45 ohm | 244 MHz | 69.0 deg |
| 120 ohm | 245 MHz | 69.4 deg |
| 200 ohm | 280 MHz | 75.9 deg |
| 260 ohm | 342 MHz | 74.8 deg |
| 340 ohm | 477 MHz | 56.2 deg |

At 340 ohm the zero falls below the crossover and the first cut's failure returns, the crossover jumping up by 40 %. fd_amp uses 220 ohm and fd_amp_lite 300 ohm. The stability bench now prints each amplifier's zero from gm2 at the operating point and from the nulling branch's impedance (Rz and Cc at the corner and temperature), beside the margin and crossover at the configuration of the worst margin.

## Attempts

Each run is the stability bench at ss_cold, all four configurations (codes 5 and 10, trims 0 and 15).

| Attempt | Change | Worst differential margin |
| --- | --- | --- |
| 1 | first cut, Miller capacitors 1.25 pF (fd_amp) and 1.37 pF (fd_amp_lite) | 42.4 deg, q071 |
| 2 | both Miller capacitors 1.35 times larger | 42.7 deg, q071, crossover still near 1.1 GHz |
| 3 | none, rerun at d63166d after the body change | 44.1 deg, q193, 1053 MHz |
| 4 | both amplifiers redesigned as above (c80de73) | 60.9 deg, q052, 441 MHz |

Attempt 4 at every corner (stability bench, c80de73, 23 Dec 2026). The zero is given at the worst configuration, which is code 5 with trim 15 in every case.

| Corner | q193 margin, crossover, zero | q071 margin, crossover, zero | q052 margin, crossover, zero |
| --- | --- | --- | --- |
| ss_cold | 76.0 deg, 292 MHz, 427 MHz | 74.9 deg, 447 MHz, 382 MHz | 60.9 deg, 441 MHz, 381 MHz |
| ss_hot | 73.6 deg, 220 MHz, 425 MHz | 76.6 deg, 319 MHz, 375 MHz | 63.2 deg, 328 MHz, 375 MHz |
| ff_hot | 70.7 deg, 191 MHz, 749 MHz | 68.5 deg, 286 MHz, 657 MHz | 55.9 deg, 301 MHz, 657 MHz |

biquad_q052 is now the worst section. Its 6.6 pF C2 and the 1 pF pin load the output, and fd_amp_lite's zero sits near its crossover at the slow corners. The bench at c80de73 also read 60.8 degrees at tt and 57.3 degrees at ff_cold (q052), so pm_diff is met at every corner. The CMFB change at 621ca83 did not touch the differential path; its stability runs were not completed.
