# Self-trim transient: a 5 us stub at ss_cold

Before the self-trim rows were listed, the calibration deck of `benches/selftrim.py` was run for 5 us at ss_cold (`SELFTRIM_STOP_US=5 signoff sim signoff/tatrim.toml selftrim --corner ss_cold`, one core, every drawn block extracted, the controller through d_cosim). cal_en rises at 0.5 us, so the stub holds 0.5 us of the idle macro with the clock running and 4.5 us of search.

| Run | Clock | Bridge edges | Step | Wall time of the 5 us deck | Time points a us, searching |
| --- | --- | --- | --- | --- | --- |
| 1 | pulse, 0.5 ns edges | 100 ps | 1 ns | 252 s | not read |
| 2 | pulse, 2 ns edges | 0.5 ns | 5 ns | 193 s | 2,330 |
| 3 | sine from 50 ohm | 1 ns | 5 ns | 138 s | 1,510 |

- Run 1 also wrote a 551 MB log: the nodeset from the settled run named device-internal nodes and bench nets that the calibration deck lacks, and ngspice printed the whole 190 kB line with each of 9,196 warnings. The nodeset now holds the macro's own nets and the bench nets that both decks share.
- Every corner of a pulse source is a breakpoint, and ngspice restarts at a tenth of the step after each one, so a 40 MHz pulse clock alone held the idle macro at about 1,400 points a us. The clock is now a 40 MHz sine through 50 ohm, the form of a clipped-sine reference oscillator, which the controller's input bridge squares at half the supply. Idle, the macro then takes about 590 points a us.
- Run 3 is about 27 s of one core a us of search. The plan's five decisions of 2 us of settling and up to 3.6 us of integration take about 30 us, some 14 minutes a corner, so the self-trim jobs start first in CI.

After the stub the controller's settling before each integration went from 20 to 12 tone periods (1.2 us at code 10), and the run now stops 0.9 us after cal_done. In the CI run of commit 9039e4c one calibration took 13 to 17 minutes of one core beside seven other jobs, and the whole CI 36 min 25 s.
