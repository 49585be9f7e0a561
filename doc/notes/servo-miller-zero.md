# Servo margin with the loop drawn

With the tuning loop drawn and extracted, the replica servo's phase margin fell from 54.9 deg (schematic, no wire loads) to 48.5 deg at tt, and to 45.4 deg at ff_cold and 45.6 deg at ff_hot, against a limit of 45 deg. The tune loop itself kept 52 to 56 deg.

## Cause

- The servo is a two-stage Miller amplifier: the pair and its mirror into sink_gate, then xsink into the return node, with xccomp (10 pF) from sink_gate to return.
- xsink runs at 0.26 mS (operating point at tt), so the Miller capacitor's feed-forward put a zero at gm/C = 4 MHz in the right half plane. At the servo's crossover of about 1.1 MHz it already cost about 15 deg in the schematic.
- The drawn rows are about 800 um long, so the servo's buses gather wiring capacitance that the estimates did not hold: 425 fF on servo_diode (20 fF estimated), 171 fF of it to sink_gate, 670 fF on servo_tail and 1.3 pF on return. That took the remaining 6 to 9 deg.

## Fix

- xrzero, a res_high_po of w = 1 um and l = 14.5 um (about 5 kohm), now sits between sink_gate and xccomp. It is above 1/gm of xsink at every corner, so the zero moves into the left half plane. It lies beside R_x in the loop's layout.
- The pole that xrzero forms with the capacitance of sink_gate sits above 20 MHz.

## Figures

Stability bench with every section and the loop extracted (`signoff sim signoff/tatrim.toml stability`). Before is the loop drawn at 862.5 x 214.5 um without xrzero, after is the loop redrawn at 829.2 x 175.7 um with xrzero (commit 04b1055). pm_tune is the lower of the two.

| Corner | servo before | tune before | servo after | tune after |
| --- | --- | --- | --- | --- |
| tt | 48.5 deg | 55.1 deg | 68.2 deg | 54.6 deg |
| ss_cold | 51.7 deg | 56.4 deg | 75.2 deg | 53.5 deg |
| ss_hot | not run | not run | 69.1 deg | 58.5 deg |
| ff_cold | 45.4 deg | 52.0 deg | 64.5 deg | 52.1 deg |
| ff_hot | 45.6 deg | 56.2 deg | 60.3 deg | 56.4 deg |
