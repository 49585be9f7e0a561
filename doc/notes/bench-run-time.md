# Run time and memory of the benches

The whole `signoff run signoff/tatrim.toml -j 8` on commit 278456f took 34 min 39 s, 1881 s of it for the specification check. The p1db bench was killed by the kernel's out-of-memory killer at tt and ss_cold: its one deck held eight macros with the extracted biquad_q193, and each ngspice took 6.4 GB. One macro takes about 0.8 GB.

## Causes and fixes

- Every AC sweep solves its own operating point. The command benches ran an `op` before each `ac` only to print vtune, which doubled each run (13.9 s against 7.1 s for one trim step run at tt). The AC sweeps now run alone, and the trim bench takes vtune from its common-mode operating point at code 10, since the channel switches only route vtune to the unit gates.
- The stability bench changed its injections with `alterparam` and `reset`, which parses the whole netlist again before each of its 17 sweeps a configuration. It now sets the sources' AC magnitudes with `alter` (96 s against 121 s for one configuration at tt, the same tables bit for bit).
- Each of those sweeps still solved its operating point by dynamic gmin stepping, about 4 s each, because the direct Newton iteration does not converge from the partial .nodeset (nor with 1000 iterations). A first run now solves the point and prints every node, and the sweeps run from a .nodeset of all of them, where the direct iteration converges (25 s against 96 s a configuration; the tables agree within 1e-11 of full scale).
- p1db runs one deck a level, and reads two periods after 0.5 us at 2 ns in place of four after 1 us at 1 ns (1104.55 mV against 1104.2 mV at tt).

At tt, before (in the whole run, 8 jobs) and after (`signoff sim`, beside 2 to 7 other jobs): trim 192 s to 140 s, stability 479 s to 123 s, p1db killed (597 s one deck a level at 1 ns) to 248 s.
