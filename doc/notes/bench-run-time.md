# Run time and memory of the benches

The whole `signoff run signoff/tatrim.toml -j 8` on commit 278456f took 34 min 39 s, 1881 s of it for the specification check. The p1db bench was killed by the kernel's out-of-memory killer at tt and ss_cold: its one deck held eight macros with the extracted biquad_q193, and each ngspice took 6.4 GB. One macro takes about 0.8 GB.

## Causes and fixes

- Every AC sweep solves its own operating point. The command benches ran an `op` before each `ac` only to print vtune, which doubled each run (13.9 s against 7.1 s for one trim step run at tt). The AC sweeps now run alone, and the trim bench takes vtune from its common-mode operating point at code 10, since the channel switches only route vtune to the unit gates.
- The stability bench changed its injections with `alterparam` and `reset`, which parses the whole netlist again before each of its 17 sweeps a configuration. It now sets the sources' AC magnitudes with `alter` (96 s against 121 s for one configuration at tt, the same tables bit for bit).
- Each of those sweeps still solved its operating point by dynamic gmin stepping, about 4 s each, because the direct Newton iteration does not converge from the partial .nodeset (nor with 1000 iterations). A first run now solves the point and prints every node, and the sweeps run from a .nodeset of all of them, where the direct iteration converges (25 s against 96 s a configuration; the tables agree within 1e-11 of full scale).
- p1db runs one deck a level, and reads two periods after 0.5 us at 2 ns in place of four after 1 us at 1 ns (1104.55 mV against 1104.2 mV at tt).

At tt, before (in the whole run, 8 jobs) and after (`signoff sim`, beside 2 to 7 other jobs): trim 192 s to 140 s, stability 479 s to 123 s, p1db killed (597 s one deck a level at 1 ns) to 248 s.

## Merged fingers of the drawn sections

Magic keeps every finger of a drawn device as a device of its own, so the extraction of biquad_q193 holds 1034 instances (911 MOSFETs) where its schematic has 193. `make extracted` takes Magic's netlist from `signoff extract` and writes one instance for each group of fingers that share model, W, L and all four nets, with m set to the finger count (221 instances). The tatrim configuration hands that netlist to signoff with its `extracted` key.

- ngspice multiplies a kit device by m exactly. At ff a w=10 pfet_01v8_lvt with m=50 carries the current of 50 separate fingers to every printed digit, while one device of w=500 with nf=50 reads 0.3 % less and five triode cells merged by nf read 27 % less, because the kit's threshold shift depends on the total width.
- m copies share one mismatch draw, so every merged instance also carries mult equal to its count, which the kit's mismatch term divides by. The offset and mismatch samples therefore keep their spread but draw other numbers than before.
- A finger listed with drain and source swapped joins its group with its junctions swapped too. Each group's junction areas and perimeters are averaged, which keeps their sums, and the junction model is linear in both.
- The coupling capacitors and the resistors are copied unchanged, and the MIM units are merged the same way with their plate order kept.

Checked on biquad_q193 (commit 7be2cbf, one thread each):

| Run | Magic's netlist | Merged | Figures |
| --- | --- | --- | --- |
| Section alone, op and AC 1 MHz to 1 GHz, ss and ff at 0 C, one deck with both | | | op equal, gain ratio 0.9999998 to 1.0000000, phase within 2e-6 deg |
| trim at tt | 113 s | 54 s | f3db_error_pct 0.086 against 0.080 %, vtune 1.2831 V in both |
| stability at tt | 109 s | 67 s | all 29 figures equal to the printed digits |
| function at tt | 255 s | 110 s | every printed figure equal |

The trim figures differ in the third decimal of a percent, within the settling of the tuning loop's operating point.

## All three sections drawn

With biquad_q071 and biquad_q052 drawn and merged as well (697 and 705 instances merged to 230 each), one function run at ss_cold took 192 s on one core beside seven other runs (`signoff sim`, integ merge 159d5a6). The whole of `bash .ci/run` on a clean clone printed a wall time of 15 min 53 s on commit 4a5df0b (716 s in the specification check of `signoff/tatrim.toml`, 172 s in its faults), 11 min 43 s on commit bc33bbe (492 s and 153 s) 13 min 58 s on commit 73fd4ac, whose circuits are those of bc33bbe (628 s and 150 s), 16 min 49 s on commit acec72a, whose circuits differ from those only in comments (749 s and 193 s), and 17 min 21 s on commit fff7263 (823 s and 132 s), on the same machine with nothing else running and with the same figures; the spread between these runs was not traced. No transient was shortened.

## Every block drawn

With the tuning loop and the bias drawn as well, the loop's extraction of 567 instances merges to 164. One function run at ss_cold with every block extracted took 246 s on one core beside two trim runs (`signoff sim`, commit 04b1055). `.ci/run` now starts the block and assembly configurations (bias, the three sections, tuning_loop and macro), one job each, beside the macro's configuration, which takes the remaining cores, and prints their logs when they end. The assembly's configuration alone takes about 5 minutes, 3 of them in its trim bench on the whole extraction. On commit 221f588 the whole of `bash .ci/run` on a clean clone printed a wall time of 14 min 00 s (660 s in the specification check of `signoff/tatrim.toml`, 128 s in its faults). No transient was shortened and no row moved.
