# Differential phase margin 42 degrees at ss_cold

The stability bench reads 42.4 to 44.9 degrees on the differential loop of all three amplifiers at ss_cold (ss, 1.62 V, 0 C), against 50, with the loop gain crossing at 0.77 to 1.13 GHz. Every case is channel code 5 with trim code 15, where the section resistors are largest, so C2 dominates the feedback network and the feedback factor approaches one. The block runs of fd_amp had been made at code 10 only (1.5 kohm), where ss at 0 C gave 54 degrees.

Attempts, each run with the stability bench at ss_cold:

| Attempt | Change | worst differential margin |
| --- | --- | --- |
| 1 | first cut, Miller capacitors 1.25 pF (fd_amp) and 1.37 pF (fd_amp_lite) | 42.4 deg, q071 |
| 2 | both Miller capacitors 1.35 times larger | 42.7 deg, q071, crossing still near 1.1 GHz |

A larger Miller capacitor did not lower the crossover, so it is not set by the first stage's gm over Cc at this load. The next step is to find the pole pair near 1 GHz (first-stage output node with the large output device's gate, and the output node with C2 in series with the input pair) and place the nulling resistor's zero against it, checked at code 5 and trim 15 first. The row stays on the pending list with 42.4 degrees.
