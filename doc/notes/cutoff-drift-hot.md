# Trimmed cutoff 11 % low at ss_hot

After the body moved to vcm, the trim bench at ss_hot read -10.5 to -11.5 % against the 10 % row, with the trim saturated at code 0 (scale 0.789 at 27 C, predicted residual -3.5 %). ff_cold read +6.7 to +7.2 % at code 15.

The planned budget had -3.2 % of drift from 27 to 85 C, from the tap chain's +514 ppm/K. The trim bench at tt with the temperature moved to 85 C (`--at temp=85`, before the capacitors were scaled back to code 6) showed -5.2 to -6.1 %. The tracking runs of the trim bench split it up at tt:

- the replica resistance rises 3.6 % from 27 to 85 C, the tap chain's drift and a little of the replica-to-chain current ratio;
- a filter unit's small-signal resistance sits 4.3 % below the replica's large-signal value at 0 C, 3.3 % at 27 C and 1.9 % at 85 C, so the unit rises 1.4 % more than the replica;
- the amplifiers lose bandwidth when hot, which adds about 1 % at code 10.

## Attempts

| Attempt | Change | ss_hot | ff_cold | Run |
| --- | --- | --- | --- | --- |
| 1 | capacitors scaled so that tt trims to code 6 | -10.05 % | +8.84 % | CI run before d63166d |
| 2 | each resistor's body on its own midpoint | -9.95 % | +9.62 % | trim bench, d63166d |
| 3 | 45 mV replica drop, lvt loads in the loop, window a = 0.76, capacitors 0.95865 | -6.60 % | +5.74 % | trim bench, bf796e2 |
| 4 | capacitors a further 0.99572, typical set about 1.5 % fast at code 6 | -6.20 % | +6.19 % | trim bench, cc68b8e |
| 5 | loop output stage at 20 uA and lower first stage gain, for start-up at tt | -6.74 % | +6.06 % | trim bench, 12d0d34 |
| 6 | temperature share of 0.18 of the tap current, window as before | -2.04 % | +3.87 % | trim bench, working tree before f7924ba |
| 7 | window from 0.745 R0 in steps 2 % longer, nominal code 7 | -2.04 % | +3.13 % | trim bench, 94d131f |

Attempt 3 removed most of the replica difference (see replica-tracking.md), so the filter follows the tap chain alone and the drift at ss_hot fell to the chain's own. At cc68b8e ss_hot reads -1.21 % at 27 C with the chosen code 0 against a predicted -0.82 %, and -5.03 to -6.20 % at 85 C. ff_cold reads +3.98 % at 27 C with code 15 (saturated) against a predicted +3.35 %, and +5.46 to +6.19 % at 0 C.

The window now spans 0.76 to 1.21 of R0. The typical macro reads a scale of 1.016 at code 6, halfway between codes 6 and 7, and the procedure picks code 7 (trim bench, tt, cc68b8e: worst -1.69 %). Both stacked corners end near 6.2 %, inside the 10 % row and 0.2 % outside the 6 % stretch row. ss_cold reads +0.87 % and ff_hot -1.71 % at the same commit.

## Share in the tap current

The tap now takes V_x / R_x beside its 2 uA copy of the bench current, with V_x the emitter voltage of the kit's vertical pnp at 1 uA and R_x a 2.85 um res_high_po line of 912 um. The share falls with temperature (0.466, 0.432 and 0.358 uA at 0, 27 and 85 C at tt), so the tap-to-replica ratio falls and the replica no longer follows the chain's +514 ppm/K. At tt it carries 0.174 of the tap current. The same share goes as 1/R_x, so it narrows the resistor spread: ff_cold's untrimmed scale at 27 C fell from 1.366 to 1.330 of the code 6 tap, and ss_hot's reads 0.816.

The drift from 27 C (the trim bench's error at the corner's temperature less its check at 27 C, codes 5, 8 and 10) reads:

| Corner | Drift | Share |
| --- | --- | --- |
| tt at 85 C | -0.61 to -0.67 % | 0.358 uA |
| ss_cold | +0.40 to +0.41 % | 0.403 uA |
| ss_hot | -2.18 to -2.21 % | 0.313 uA |
| ff_cold | +0.01 to +0.02 % | 0.548 uA |
| ff_hot | -0.11 to -0.16 % | 0.419 uA |

The tt row is the trim bench at tt with `--at temp=85`. The rest of the hot drift at tt is the chain's tc2 (about +0.37 % of resistance at 85 C), which a linear share cannot cancel. A share of 0.2 would have balanced it against the cold end (estimated from the loop's settled replica at 0, 27 and 85 C), at about 1 mV more vtune at ss_hot, and was not taken because tune_headroom there is the tighter row.

The window was then moved with the chain alone. Its base stays where ss at 27 C lands (code 0, 0.2 to 0.5 % fast at 27 C), and its step grew by 2 %, so the window spans 1.604 instead of 1.592 and ff at 27 C ends 2.5 % short at code 15. Taking the ff end all the way out would cost about 0.3 dB of IM3 at ff_cold for every percent, and im3 there read -46.4 dBc with the share alone and -46.2 dBc after the move (-47.7 dBc before). The typical macro lands 0.3 steps below code 7, which became the nominal code. The capacitors were not scaled.

## What is left

- ss_hot keeps a drift of -2.2 %, about 1.5 points more than tt. The share cannot take it out without over-cancelling the other corners. Most of it is the loop amplifier's offset. The amplifier carries 0.59 mV of built-in offset at ss_hot against 0.16 mV at tt (operating point of the loop alone). The tail and the output pull-up come from the same pbias line, and the pull-up loses about 5 % of its current with only 0.22 V across it at vtune = 1.40 V and 1.62 V supply. The tail loses about 2.6 %, so the ratio is off by 2.3 %, which costs about 1.4 % of cutoff at ss_hot. A longer tail and pull-up did not change it. A pull-up on a bias of its own at a quarter of the density made it worse (0.77 mV), because the tail's own loss was then no longer matched.
- tune_headroom at ss_hot reads 210.3 mV, 14.4 mV below the release, as the hot drift no longer lowers the gate that the loop needs there.
