# Output common mode 8.5 mV sigma in mismatch

Each section's output common mode sets the Vgst of the next section's triode units, so it must stay within a few mV of vcm on mismatch samples too. A transient of the idle macro on the 20 offset samples at tt (the offset deck's seeds, output common mode averaged from 3 to 4 us) gave:

| Amplifiers | Sigma, q193 / q071 / q052 | Worst of 20 |
| --- | --- | --- |
| first cut (d63166d) | 4.8 / 4.4 / 3.8 mV | 13.5 mV |
| c80de73, CMFB pair 15/0.75, mirror 2/0.5 | about 8.5 mV | 17.2 mV |
| 621ca83, CMFB pair 30/1, mirror 6/2, sense bypass 0.2 pF | 3.2 / 3.1 / 2.8 mV | 7.0 mV |

The error is the CMFB amplifier's own offset, and the 1 um2 mirror of c80de73 dominated it. A mirror in strong inversion (4/4, 3/6) cuts its share, but its gate then sits well above the trim loads' gate and the CMFB's systematic offset reached 37 mV at ff_hot. A 40/2 pair gave 1.8 mV sigma, but its gate on the sense node cut the CM margin to 25 to 31 degrees. 621ca83 keeps the systematic error within 1.4 mV and the CM margin at 53 degrees or more with the estimated wire loads (development testbench of one section, tt and the fast and slow corners).

The 7 mV worst case is still more than the few mV that the tracking budget allows, and the f3db_trimmed_mismatch row will show its cost. A further step is a CMFB whose loads match the trim loads at a larger area, with the CM loop's dominant pole moved off the trim gates.
