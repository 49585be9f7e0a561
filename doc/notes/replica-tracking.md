# Filter units below the replica

The tuning loop matches the replica's drop over its current, while the filter uses its units' small-signal resistance at zero drop. With 150 mV across the replica the trim bench at tt read a filter unit 4.35, 3.34 and 1.97 % below the replica at 0, 27 and 85 C (commit d63166d), and at ss_hot, code 6, 5.80 % below it at 0 C (trim bench, ss_hot, d63166d).

## Cause

Most of the gap is not the (drop / 2 Vgst) squared term. Each unit is two cells in series with their body on the joint, so the lower cell sees a forward body bias of half the drop and conducts harder than the upper one. The joint therefore sits below the average of the two ends. The servo holds the joint at vcm, so the replica's ends are lifted above the common mode of the filter units, and its Vgst is lower than theirs.

We checked this on one triode_res at ss, 0 C and vtune = 1.30 V, outside the benches:

| Drive | Ends against vcm | Joint | Resistance |
| --- | --- | --- | --- |
| 96.3 uA, joint held at vcm | +96.6 / -65.0 mV | vcm | 1678 ohm |
| ends held at vcm ± 75 mV | ±75 mV | -12.8 mV | 1571 ohm |
| small signal at vcm | 0 | 0 | 1578 ohm |

With the joint held at vcm the error against the small-signal value has two parts of opposite sign: a positive one that grows roughly linearly with the drop (about +0.2 to +0.7 % at 20 to 50 mV) and a negative one that grows as the drop squared. The two cancel near 45 mV. A DC sweep of one triode_res at tt, ss and ff, 0, 27 and 85 C, with the joint held at vcm gave:

| Replica resistance | 1.05 kohm | 1.35 kohm | 1.7 kohm | 2.2 kohm |
| --- | --- | --- | --- | --- |
| Drop with 30 uA | 32 mV | 40 mV | 51 mV | 66 mV |
| Unit against replica, worst | -0.07 % | +0.12 % | +0.24 % | -0.50 % |

A drop of 150 mV at 1.7 kohm reads -2.9 to -11.6 % in the same sweep.

## Fix

- The replica carries 30 uA (thirty 1 uA units) and the tap 2 uA (two units), so the drop is 45 mV at code 6 and typical, and 68 mV at most (ss, code 15, 85 C).
- The tap chain is rescaled to 22.5 kohm at code 6 and drawn 10.5 um wide, so its heads stay below 2 % of every tap.
- The servo keeps sensing the joint, since that is where the cancellation holds.

The trim bench now prints the unit against the replica at the chosen code and at codes 0 and 15, at 0, 27 and 85 C.

| Run (trim bench, commit) | Corner | Codes | Worst unit against replica |
| --- | --- | --- | --- |
| 943f819 | tt | 0, 6, 15 | +0.44 % (code 15, 85 C) |
| 943f819, loop changed during the run | ss_hot | 0, 15 | -0.67 % (code 15, 0 C) |

## Offsets at the smaller drop

At 45 mV every millivolt of loop offset is 2.2 % of the filter resistance. Fixed-seed mismatch runs of the loop alone at tt (18 seeds, one filter resistor on vtune, outside the benches) gave:

| Loop | Amplifier offset sigma | Midpoint sigma | Filter resistance sigma |
| --- | --- | --- | --- |
| First cut at 150 mV | 0.99 mV | 1.58 mV | 1.04 % |
| 45 mV, pair w/l = 80/4 | 0.56 mV | 0.30 mV | 1.2 % |
| 45 mV, pair 640/8, first stage gain raised | 0.29 mV | 0.30 mV | 0.75 % |

The resistance figure holds the replica's own mismatch (about 0.4 %) and the tap mirror's. The first stage gain was 1.3 in the first cut, which let the output stage's offset through nearly whole.
