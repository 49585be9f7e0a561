# Macro latched in the trim bench at code 5

The trim bench at tt (commit 5c1591f) read a cutoff error of -97 % at channel code 5 after trim. The response sat 43 dB down at 100 kHz. The operating point of that AC run had the last section's outputs at 1.795 V, its CMFB output at 6 mV and every other node where it belongs.

## Cause

fd_amp_lite has a second DC state. With both outputs at vdd, R2 and R3 lift the amplifier's inputs to about 1.15 V, the pmos pair's tail runs out of headroom, and the fixed first-stage loads (85 % of the pair current) pull the first stage low. The drivers are then off, the output loads hold the outputs at vdd, and the CMFB can only turn its trim loads off, which is not enough. The same state was met in a one-section testbench while the amplifiers were resized (amp-gain-ff-hot.md). ngspice's gmin stepping found it at code 5, trim code 7.

## What was done

- Every bench that takes an operating point (AC, noise, loop gain, the idle macro and the transients that start from an operating point) now starts it with a `.nodeset` of every section output and amplifier input at 0.5 V. Outputs alone were not enough: the trim step at tt, code 5, still landed 16 dB down (commit f96a4de). The function bench does not, because it starts from a supply ramp and shows the start-up itself.
- The state is still there in the circuit. The function bench at every corner shows that the macro starts from power-up into the right state, but nothing yet excludes the latched state in every case (a supply glitch, a slow vtune). A start-up guard or fixed loads that follow the pair current is the fix, and it stands on signoff/pending as `amp_latch`.

## At 1.62 V

With the nodesets in place the trim step still stops at ss_cold and ss_hot (signoff run of signoff/tatrim.toml at commit 38caf0d, trim bench): the AC operating point at code 5, trim code 6 and 27 C has the outputs of biquad_q193 and biquad_q071 at 1.60 to 1.62 V and their CMFB outputs near 0 V, and the response sits 235 dB down. Putting the CMFB devices back to the sizes before the last amplifier change (pair 15/0.75, mirror 2/0.5) left the same state. So the latched state is the one that the solver finds at the low supply, in the drawn fd_amp as well as in fd_amp_lite. Every row that the trim step feeds is not measured at the two slow corners, and they stand on signoff/pending with this note.
