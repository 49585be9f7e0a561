# The high-end check at codes 5 to 7 sat below its wanted phase

The fifth decision at trial code 15 moves its threshold outward by the self-trim budget, so its wanted phase at the tone leads the trial entries by about 20 degrees. At channel codes 5, 6 and 7 it is -266.19, -268.49 and -270.86 degrees. Every pair (m, N) on the quadrature LO decides at -270 degrees or below, so the table set the first two at -270.00 and the third at -271.64. The check raised cal_err on parts 1.06, 0.42 and 0.22 % of cutoff inside the budget.

## Fix

A table entry now carries a third field. When it is set, the controller demodulates the entry's m quadrature periods on the inverted quadrature LO (the tone three cal_clk periods later), and the pair decides at -270 + atan(m / (N - m)). Codes 5 and 6 take (2, 32) and (1, 36) on the inverted LO, at -266.19 and -268.36 degrees.

Code 7 is not fixed by the sign. Its wanted phase lies in the gap between -270 (m = 0) and the nearest pairs at -270 -/+ atan(1 / 35) = 1.64 degrees, so it keeps (1, 36) at -271.64, 0.78 degree or 0.22 % of cutoff inward, against a tolerance of 0.7 degree. An N of 38 (1, 38 at -271.55) would bring it within the tolerance, and one of 67 would reach it.
