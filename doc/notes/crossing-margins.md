# CM and tuning-loop margins at the crossings

The first `make crossings` on this design (commit 885dff2, doc/crossings.md of that run) missed two margins:

- pm_cmfb 31.5 deg at x_ss_lorc_cold_lv (ss, 1.62 V, 0 C, low poly and low MIM), in biquad_q193 at code 5, trim 15. biquad_q071 read 46.8 deg and biquad_q052 44.8 deg there. The same transistors with high poly and high MIM (ss_cold) read 48.0, 61.0 and 59.7 deg.
- pm_tune 39.4 deg at x_ss_cold_hv (ss, 1.98 V, 0 C), on the tuning loop at code 5, trim 15, with its crossover at 1.88 MHz.

## Cause

CM loop: the loop gain's phase at ss_cold and at the low-RC crossing parts between 1 and 3 MHz and stays about 15 deg apart up to 50 MHz. The CMFB zero (3.1 kohm, 11 pF in fd_amp) moves from about 3.6 MHz with high poly and MIM to 6.3 MHz with low. The sense doublet (40 kohm against 1 pF with the 0.16 pF of drawn wiring that does not scale with MIM) moves up with it. Both leave more lag at the crossover. A lower zero resistor made it worse (24.5 deg), because the crossover fell toward the doublet.

Tuning loop: its phase falls from -119 deg at 1 MHz to -180 deg at 3.2 MHz, near the servo's own crossover of about 1 MHz. At 1.98 V the loop gain is 1 dB higher than at 1.62 V, the crossover moves to 1.88 MHz, and the margin falls with it.

## Fix

- fd_amp: CMFB zero capacitor 33 pF (zero near 1.6 MHz), sense bypass 2 pF each.
- fd_amp_lite: CMFB zero capacitor 14.4 pF (zero near 2.2 MHz).
- tuning_loop: reservoir 16 pF in place of 12 pF, which moves the loop's crossover down, away from the servo's.

## Runs

`signoff sim` of the stability bench, one core each, on copies of the tree (run folders /work/runs/s_*, not kept). At x_ss_lorc_cold_lv, pm_cmfb of biquad_q193 / biquad_q071:

| fd_amp zero | fd_amp bypass | fd_amp_lite zero C | fd_amp_lite bypass | q193 | q071 |
|---|---|---|---|---|---|
| 3.1 kohm, 11 pF | 1 pF | 7.2 pF | 0.2 pF | 31.5 deg | 46.8 deg |
| 3.1 kohm, 22 pF | 1 pF | 14.4 pF | 0.2 pF | 41.3 deg | 55.2 deg |
| 2.35 kohm, 22 pF | 1 pF | 14.4 pF, 3.75 kohm | 0.2 pF | 24.5 deg | 46.0 deg |
| 3.1 kohm, 16 pF | 1 pF | 10.8 pF | 0.2 pF | 37.3 deg | 52.2 deg |
| 3.1 kohm, 22 pF | 2 pF | 14.4 pF | 0.4 pF | 44.5 deg | 59.2 deg |
| 4.0 kohm, 22 pF | 1 pF | 14.4 pF | 0.2 pF | 47.2 deg | 55.2 deg |
| 4.0 kohm, 22 pF | 2 pF | 14.4 pF | 0.2 pF | 48.8 deg | 55.2 deg |
| 3.1 kohm, 33 pF | 2 pF | 14.4 pF | 0.2 pF | 48.5 deg | 55.3 deg |
| 3.1 kohm, 22 pF | 3 pF | 14.4 pF | 0.2 pF | 45.3 deg | 55.2 deg |

The last two rows that met were run at tt, ss_cold, ff_cold and ff_hot as well (pm_cmfb, worst amplifier):

| Variant | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| 4.0 kohm, 22 pF, 2 pF | 52.2 deg | 50.1 deg | 52.4 deg | 59.0 deg |
| 3.1 kohm, 33 pF, 2 pF (built) | 59.9 deg | 55.7 deg | 60.0 deg | 63.4 deg |

The higher resistor lifts the crossover to 40 to 54 MHz at the standard corners, where the built one stays at 29 to 43 MHz.

At x_ss_cold_hv the reservoir at 16 pF read pm_tune 55.8 deg and at 20 pF 55.1 deg, against 39.4 deg at 12 pF. With 16 pF pm_tune read 53.5 deg at tt, 56.1 at ss_cold, 51.4 at ff_cold and 50.7 at ff_hot.

The whole record with the fix is doc/crossings.md, and the margins at the five corners are in the README's table.
