# Stability bench divides by a zero amplifier input

The stability bench printed numpy's divide-by-zero and invalid-value warnings at every corner. The open-loop gain of each amplifier is read as its output over its input from the drive sweep. Above about 5 GHz the differential input of the third section's amplifier rounds to exactly zero in the table (points from 5.0 to 10 GHz at tt, code 5, trim code 15), so the ratio there was inf or nan. The read of |A| = 10 lies near 36 MHz for that amplifier (359 MHz of unity-gain frequency at tt) and never reached those points, so no printed figure came from them, but nothing stopped one from doing so.

## Fix

The ratio is now left as nan wherever the input is zero, and a read that needs such a point fails with the section and the frequency named: the gain at 100 kHz, and every point up to the first one below |A| = 10. The section gain at 100 kHz and the nulling branch current are refused in the same way. tests/test_benches.py holds a single-pole amplifier with a known gain, crossing and zero, with zero inputs above 5 GHz (the same figures, no warning) and at 100 kHz, 316 kHz and 1 MHz (each must fail).

## Runs

`signoff sim signoff/tatrim.toml stability` at tt and ss_cold, on commit 8b9d9e5 before the change and 35bee8d after it. Before, the bench printed 8 warnings at tt and 6 at ss_cold, and after it printed none. All 59 printed figures are the same to the last digit at both corners, and the drive tables are identical (pm_diff 55.7756 and 58.6549 deg, pm_cm 59.9234 and 55.658 deg, pm_tune 53.5423 and 56.0841 deg at tt and ss_cold).
