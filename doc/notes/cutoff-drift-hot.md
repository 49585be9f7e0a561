# Trimmed cutoff 11 % low at ss_hot

After the body moved to vcm, the trim bench at ss_hot read -10.5 to -11.5 % against the 10 % row, with the trim saturated at code 0 (scale 0.789 at 27 C, predicted residual -3.5 %). ff_cold read +6.7 to +7.2 % at code 15.

The planned budget had -3.2 % of drift from 27 to 85 C, from the tap chain's +514 ppm/K. The trim bench at tt with the temperature moved to 85 C (`--at temp=85`, before the capacitors were scaled back to code 6) showed -5.2 to -6.1 %. The tracking runs of the trim bench split it up at tt:

- the replica resistance rises 3.6 % from 27 to 85 C, the tap chain's drift and a little of the replica-to-chain current ratio;
- a filter unit's small-signal resistance sits 4.3 % below the replica's large-signal value at 0 C, 3.3 % at 27 C and 1.9 % at 85 C, so the unit rises 1.4 % more than the replica;
- the amplifiers lose bandwidth when hot, which adds about 1 % at code 10.

First step taken: the capacitors were scaled so that the typical macro trims to code 6 again. That moved ss_hot to 10.05 % and ff_cold to 8.84 % in the CI run. The row stands on the pending list until the replica drop is reduced or the drift otherwise budgeted.
