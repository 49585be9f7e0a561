# Tuning loop out of range in the model's block runs

The first `make spread` stopped at one of its fifteen block-run corners: ss transistors with typical resistors and capacitors, 1.62 V, 85 C. The replica resistance did not lie on a line in the trim code (0.82 % off, against 0.5 %).

## Cause

At trim code 0 there the loop settles with vtune at 1.439 V, 181 mV below vdd. The loop amplifier has left its range, and the replica sits 2.3 % above the line through codes 5, 10 and 15 (1315 ohm against 1285 ohm). The specification's corners never ask for this code at this corner: ss_hot has high resistors, which need less gate, and a part with typical resistors trims near code 6.

## Fix

A loop code whose vtune comes within 200 mV of a rail, the specification's tuning headroom, is left out of the tap line, and at least three codes must remain. The bench prints how many it left out, and the spread record lists every corner and temperature where it happened (code 0 at 85 C and 1.62 V, with ss transistors and with low resistors). The model extends the line there, so a part trimmed to such a code at such a corner reads better on the model than the loop allows.
