# tatrim

tatrim is a hard macro for the analog baseband of a multistandard satellite and WLAN receiver: a fully differential sixth-order Butterworth low-pass channel filter on SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 85 C). Three balanced active MOSFET-C Rauch biquads are cascaded, with triode nfet_01v8_lvt devices in place of the resistors. A constant-resistance tuning loop sets their common gate voltage, thermometer channel pins select a cutoff of 5 to 10 MHz in 1 MHz steps, and a 4-bit trim set once in production corrects the RC spread.

```
              vtune (gate of every triode unit; each resistor's p-well on its own midpoint)
      +---------------+-----------------+-----------------+
 inp  |  +--------------+   +--------------+   +--------------+   outp
 ---->+->| biquad_q193  |-->| biquad_q071  |-->| biquad_q052  |---> 1 pF
 inn     | Q = 1.932    |   | Q = 0.707    |   | Q = 0.518    |   outn
 ------->|  fd_amp      |-->| fd_amp_lite  |-->| fd_amp_lite  |---> 1 pF
         +--------------+   +--------------+   +--------------+
               ^ ch[4:0] (gate_switch in each section)
 iref -->[ bias ]--> amplifier and loop currents
 trim[3:0] -->[ tuning_loop: replica, tap chain, servo, loop amplifier ]--> vtune
```

## Results

Figures from `signoff run signoff/tatrim.toml` on commit 38caf0d of this tree (signoff 1.6c, 2026-12-23, 8 cores), with biquad_q193 simulated from its extraction and the other blocks as schematics. The macro is not signed off. At the two slow corners (1.62 V) the trim step's operating point lands in a latched state of the amplifiers, so every trimmed row is not measured there (doc/notes/fd-amp-lite-latch.md). `signoff run signoff/biquad_q193.toml` on the same tree ends in SIGNOFF PASS: DRC clean in both decks, LVS matched, section gain row met, the planted layout fault caught.

| Row | Limit | tt | ff_cold | ff_hot | ss_cold, ss_hot | Source |
| --- | --- | --- | --- | --- | --- | --- |
| f3db_trimmed | at most 10 % | 0.36 % | 7.89 % | 2.36 % | not measured | extracted biquad_q193 |
| tune_headroom | at least 200 mV | 516.9 mV | 757.9 mV | 729.0 mV | not measured | extracted biquad_q193 |
| im3 | at most -45 dBc | -52.0 dBc | -48.6 dBc | -51.8 dBc | not measured | extracted biquad_q193 |
| noise | at most 200 uV | 122.0 uV | 114.7 uV | 140.2 uV | not measured | extracted biquad_q193 |
| pm_diff | at least 50 deg | not measured | 57.1 deg | 55.8 deg | not measured | extracted biquad_q193 |
| pm_cmfb | at least 45 deg | not measured | 34.3 deg | 37.3 deg | not measured | extracted biquad_q193 |
| pm_tune | at least 45 deg | not measured | 52.9 deg | 51.4 deg | not measured | schematic |
| function_gain_tt, function_reject_tt, startup | -1 to 1 dB, 30 dB, 10 us | -0.09 dB, 37.4 dB, 3.62 us | | | not measured | extracted biquad_q193 |

The run took 2388 s for the specification check, and ended SIGNOFF FAIL because the pending list it read still held the first cut's reasons and no row for the loop fault. The list now covers every item that failed there: `bash .ci/run` on a clean clone of 68f4314 with an empty HOME exits 0, with SIGNOFF PASS for biquad_q193 and SIGNOFF OPEN for tatrim (2288 s for the specification check, the same rows unmeasured, offset sigma 2.70 mV and worst +5.71 mV over 20 samples). The stability bench stops at tt as well, on biquad_q071 latched at code 5, trim code 15.

Rows open on `signoff/pending` are listed there with their reasons. The first cut's figures, all on schematics, are in the history of this file.

![Trimmed response at tt](doc/response_tt.png)

The plot is drawn by `python3 -m tools.plot_response` from the trim bench's run folder at tt, on the first cut.

## Running it

Two commands set up a fresh machine and run everything:

```
bash tools/setup.sh     # pip packages (numpy, scipy, pytest, matplotlib, klayout); checks ngspice, signoff and the PDK
bash .ci/run            # make test, make layout, then signoff run on every configuration in signoff/, then prints signoff/pending
```

`make test` runs the unit tests alone. `make sim BENCH=function CORNER=tt` runs one bench at one corner while designing. `make design` prints the section capacitors from the predistortion and the noise integral.

The project needs these tools on the machine: ngspice 45, the SKY130 PDK (sky130A) under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`. `signoff` judges every row of the specification over the corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, and the macro ends there until every row and part of the specification is built.

## Pins

| Pin | Direction | Use |
| --- | --- | --- |
| inp, inn | input | Differential input, common mode 0.5 V, from a 100 ohm differential source |
| outp, outn | output | Differential output, common mode 0.5 V, 1 pF per side |
| vdd, vss | supply | 1.62 to 1.98 V and ground |
| iref | input | Reference current, 10 uA into the pin |
| vcm | input | Common-mode reference, 0.5 V, drives gates only |
| ch0 to ch4 | input | Thermometer channel code. With k pins high the cutoff is 5 + k MHz |
| trim0 to trim3 | input | Binary trim code, 0 to 15, trim0 the LSB |
| vtune | output | Tuning voltage, for test only |

## Trim

The procedure in `tatrim/trim.py` takes f-3dB at channel codes 5, 8 and 10 with the nominal trim code 6 at 27 C, fits one common scale factor s to the ratios of measured to target cutoff, and picks the code k whose tap R(k) = R0 (0.76 + 0.03 k) lies nearest to R(6) s, clamped to 0 to 15. It reports the predicted residual and whether the code saturated, and refuses fewer than three measurements, a value that is not a positive finite number, a code outside 5 to 10 and a ratio spread above 10 %. Every bench that judges a trimmed figure runs this procedure on the transistors first.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | One hand-written SPICE subcircuit a block |
| benches/ | ngspice decks and the Python command benches that signoff runs |
| tatrim/ | Measurement, trim and ngspice runner code |
| design/ | Section sizing: predistortion and noise integral |
| tests/ | pytest tests, with the inputs we wrote in tests/cases/ |
| signoff/ | Configuration, the locked limits and the pending list |
| layout/ | The klayout.db script that draws biquad_q193, and its picture |
| doc/ | Design review table, crossing and offset records, notes on each design failure met |

## Layout

biquad_q193 is drawn by `layout/biquad_q193.py` (`make layout`, 401 x 507 um). Its six triode resistors sit in p-well pockets of one deep n-well, each pocket's tap on its resistor's midpoint, with each p and n pair placed about a common centroid. The amplifier's input pair, loads and CMFB pair are interdigitated with dummies, and C1, C2p and C2n are arrays of one 11.92 um MIM unit, C2p and C2n common-centroid. `signoff/biquad_q193.toml` holds its DRC, LVS and extraction and one row on the section alone, and every macro bench simulates its extraction. biquad_q071, biquad_q052, the tuning loop and the bias stay schematics with estimated wire loads.

![biquad_q193](doc/biquad_q193_layout.png)

## Records outside CI

`make crossings` runs the trim, stability and supply benches at seven crossings of the ranges that the five corners leave out (`signoff/crossings/`), and writes `doc/crossings.md`. `make offset-200` runs the offset deck on 200 mismatch samples and writes `doc/offset_200.md`.
