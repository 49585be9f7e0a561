# Amplifier gain 32 to 37 dB into the section load at ff_hot

Each section loses about 2/A of its passband gain to the amplifier's open-loop gain A into its own load, R2 and the next section's R1 in parallel. The first cut's amplifiers were sized for 40 to 43 dB, and function_gain read -1.12 dB at ff_hot. The stability bench now prints A in circuit at 100 kHz (the worse of trim codes 0 and 15 at code 10) and the section's gain error against an ideal amplifier. With the first cut's amplifiers (d63166d amplifiers, bench at c80de73, ff_hot) it read:

| Section | A | Gain error |
| --- | --- | --- |
| biquad_q193 | 35.4 dB | -0.22 dB |
| biquad_q071 | 31.7 dB | -0.34 dB |
| biquad_q052 | 36.9 dB | -0.14 dB |

## Cause

At ff_hot the lvt pair's source sits only about 0.44 V above its 0.5 V gates, at 0.94 V, while its drains sit at the driver's gate voltage, 0.57 V. The pair then has 0.37 V across it against a saturation voltage of 0.24 V, and at L = 0.5 um its output conductance was 0.8 mS, larger than that of everything else on the first-stage node. The fixed loads, with 0.28 V across their 240 ohm source resistors, had only 0.33 V across them and were close to the triode region as well. The first stage gave about 19 dB, the second stage into 750 ohm about 18 dB.

## Fix

- Input pair at L = 1 um, which halves its output conductance at the same drain-source voltage.
- Wide drivers (700 um in fd_amp, 470 um at L = 0.35 um in fd_amp_lite), whose gate sits near 0.52 V at ff_hot, which gives the pair 0.47 V.
- Fixed loads at L = 3 um with a smaller drop across their source resistors (0.19 V in fd_amp, 0.13 V in fd_amp_lite).
- More of the current in the output stage, since the second stage's gain into 750 ohm is gm2 over the load conductance.

The stability bench at c80de73 gives, at each corner, the lowest A at code 10 and the section's gain error there:

| Corner | q193 A, error | q071 A, error | q052 A, error |
| --- | --- | --- | --- |
| tt | 54.4 dB, -0.026 dB | 53.0 dB, -0.031 dB | 57.2 dB, -0.016 dB |
| ss_cold | 56.5 dB, -0.021 dB | 55.0 dB, -0.025 dB | 58.9 dB, -0.013 dB |
| ss_hot | 53.2 dB, -0.030 dB | 52.5 dB, -0.033 dB | 56.6 dB, -0.017 dB |
| ff_cold | 53.7 dB, -0.028 dB | 52.3 dB, -0.034 dB | 56.6 dB, -0.017 dB |
| ff_hot | 48.9 dB, -0.049 dB | 48.2 dB, -0.054 dB | 52.6 dB, -0.027 dB |

The lowest figures come from trim code 0 at the fast corners, where the section resistors are about 30 % below typical and the load is near 530 ohm. The production trim sets code 15 there. fd_amp_lite in biquad_q071 keeps only 0.2 dB over the 48 dB goal in that case, and a further step would be more output-stage current.

## Latch with the fixed loads near the pair current

The first attempt at a lighter first stage kept the fixed loads at 93 % of the pair current. A section then settled at ss_cold with its outputs near 1.46 V: the outputs lift the amplifier's input common mode through R2 and R3, the tail runs out of headroom and the pair current falls below what the fixed loads sink, so the first stage collapses and the drivers turn off. The operating point and a supply ramp with the resistors fixed both landed there (development testbench, one section with ideal 1.4 kohm resistors). In the macro the triode resistors stay off until vtune rises, which is why the first cut started. The fixed loads now carry 85 % of the pair current, so the CMFB has 15 % of range on the trim loads. The same testbench with the section's own triode resistors settled at every corner with the output common mode within 2 mV of vcm, and the stability bench settled at every corner and configuration.
