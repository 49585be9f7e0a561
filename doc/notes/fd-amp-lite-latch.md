# Amplifiers latched with their outputs at vdd

The trim bench at tt (commit 5c1591f) read a cutoff error of -97 % at channel code 5 after trim, with the last section's outputs at 1.795 V and its CMFB output at 6 mV. At 1.62 V (signoff run at 38caf0d) the trim step's AC operating point had biquad_q193 and biquad_q071 at 1.60 to 1.62 V and the response 235 dB down, so nothing that the trim step feeds was measured at ss_cold and ss_hot. The stability bench stopped at tt on biquad_q071 at code 5, trim 15.

## Cause

Both amplifiers had a second DC state. With the outputs at vdd, R2 and R3 lift the amplifier inputs to about 1.15 V, the pmos pair's tail runs out of headroom, and the fixed first-stage loads (85 % of the pair current) pull the first stage low. The drivers are then off, the output loads hold the outputs at vdd, and the CMFB can only turn its trim loads off, which is not enough. The inner common-mode loop through the tail (cm-loop-break.md) has a gain well above one there.

ngspice reached the state by its fallbacks. Under the kit's compatibility mode (`ngbehavior=hsa`) the direct Newton iteration, both gmin steppings and source stepping failed on the macro with the extracted biquad_q193, and the transient operating point, which starts every node at 0 V, ended in the latched state at 1.62 V. Each such operating point took about 50 s.

A `.nodeset` of every section output and amplifier input at 0.5 V (commit f96a4de) did not help, because the steppings that follow a failed first iteration drop it.

## Fix

Each amplifier now carries a start-up guard (circuits/fd_amp.sp, circuits/fd_amp_lite.sp):

- A pmos detector has its source on the CM sense node and its gate on vcm. It is off while the output common mode sits at vcm and conducts once it is a threshold above, near 1 V.
- Its drain (kill), held low by a long nmos, drives an nmos that pulls the fixed loads' gate to vss. The pair then lifts the first stage, and the drivers bring the outputs down.
- The fixed loads take their bias through 50 kohm (fd_amp) or 100 kohm (fd_amp_lite, then 250 kohm, see below, and 357 kohm once the sections were drawn, q052-startup-cycle-drawn.md). After the guard lets go they return slowly, so the CMFB brings the outputs back without overshooting at once into the same state.

With the guard, the latched state is no longer an equilibrium. The operating point of the macro with the extracted section now converges by dynamic gmin stepping in about 13 s, against 50 s or more before.

## Runs

Forced start: a 10 us transient of the schematic macro at code 5, trim 6, from every section output and amplifier input at 1.55 V (run folder /work/runs/latch, own corner headers).

| Condition | Without guard | With guard |
|---|---|---|
| ss, 1.62 V, 0 C | q071 and q052 latched | q193 and q071 recover, q052 in a limit cycle |
| ss, 1.62 V, 27 C | q071 and q052 latched | q193 recovers, q071 and q052 in a limit cycle |
| ss, 1.62 V, 85 C | not run | all recover |
| tt | not run | all recover |
| ff, 1.98 V, 0 C | not run | all recover |

From 0 V on every node at full supply (as the transient operating point starts), all sections reach vcm at ss 0 C, ss 85 C and tt, and q052 enters the limit cycle at ss, 27 C.

Bench runs with the guard and the drawn section (`signoff sim`, one corner each):

| Bench | Corner | Result |
|---|---|---|
| trim | ss_cold | f3db 0.79 %, vtune margin 282 mV, trim code 0 |
| trim | ss_hot | f3db 5.63 %, vtune margin 225 mV, trim code 0 |
| trim | tt | f3db 0.36 %, vtune margin 517 mV, trim code 7 |
| stability | tt | pm_diff 60.5 deg, pm_tune 54.3 deg, pm_cmfb 34.7 deg (missed) |

## The limit cycle of biquad_q052

With the guard alone, biquad_q052 at ss and 1.62 V went into a common-mode limit cycle from a forced or cold start. The guard drove the outputs to 0 V, the CMFB output wound up to 1.2 V while the fixed loads returned, and the output common mode overshot to vdd, coupled into the amplifier inputs through the 6.6 pF C2. The fixed loads of fd_amp_lite now take their bias through 250 kohm in place of 100 kohm (design review R23), so they return slowly enough for the CMFB to follow.

A forced start with this change (the same deck, ss at 1.62 V, 0 C and 27 C, codes 5 and 7) settled every section to 0.5 V. The decks of that study were scratch runs and are not kept. The bench `restart` (benches/restart.py) now makes the same forced start on the macro with the extracted biquad_q193 at every corner: every section output and amplifier input at 1.55 V, the rest at 0 V, codes 5 and 7, and it holds the project's own row restart (at most 10 us to settle within 10 mV of vcm). At ss_cold it read 5.38 us, every section within 0.4 mV of vcm at the end (`signoff sim signoff/tatrim.toml restart --corner ss_cold`, run folder /work/runs/restart_ss_cold, not kept).

Not tried: a forced state of biquad_q052 alone while vtune is already settled, as a glitch in operation would leave it.
