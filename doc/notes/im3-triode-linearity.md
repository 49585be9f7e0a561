# Two-tone IM3 misses -45 dBc

The im3 bench (code 10, tones at 2.0 and 2.2 MHz of 150 mV peak differential each, after trim) read -41.2 dBc at tt and -39.0 dBc at ff_cold on the first cut. The amplifiers are not the cause: a block run of fd_amp in one section with ideal 1.5 kohm resistors gave -59 dBc of third harmonic at twice this swing. The triode resistors are.

The balanced structure cancels the square-law term exactly, so what is left comes from the body effect and mobility reduction, and both fall with Vgst. A DC fit of one balanced triode_res (differential current against ±150 mV, third-order term) predicts the bench within 0.5 dB and shows about 5 dB of IM3 for every 40 mV of Vgst near 0.2 V. vtune cannot rise far, because ss_hot already needs 1.36 to 1.40 V against the 1.42 V that the headroom row allows at 1.62 V.

Attempts, each run with the im3 bench:

| Attempt | Change | tt | ff_cold |
| --- | --- | --- | --- |
| 1 | two cells of W/L = 2/0.75 in series per unit, body at vss | -41.2 dBc | -39.0 dBc |
| 2 | four cells of W/L = 4/0.75 in series per unit | -37.6 dBc | not run |
| 3 | two cells of W/L = 1.4/0.75, body in deep n-well at vcm through a follower | -46.6 dBc | -43.1 dBc |

Attempt 3 was run before the capacitors were scaled back to code 6. The CI run afterwards reads -46.3 dBc at tt, -45.5 at ss_cold, -49.0 at ss_hot, -43.2 at ff_cold and -42.5 at ff_hot.

Attempt 2 was worse: a string of equal cells on one gate is electrically one longer channel, so splitting a unit into more cells does not lower the voltage that matters, and it added channel capacitance. Attempt 3 is kept. With the body at vcm the threshold falls by about 0.1 V, so the same vtune gives about 40 % more Vgst.

The row stays on the pending list with -42.5 dBc at ff_hot as its worst figure in the CI run. Left to try: a replica drop and trim range that let ff_cold run at a higher Vgst, since there the trim saturates at code 15 and asks for the lowest Vgst of any corner.
