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

Schematic figures from `signoff run signoff/tatrim.toml` (signoff 1.6c, the CI run of `bash .ci/run` on a clean clone, 2026-12-23, spec check 1141 s on 8 cores). Worst over the five corners unless the row is typical only. Rows marked open stand on `signoff/pending` with their reason.

| Row | Figure | Limit | Worst, corner | Status |
| --- | --- | --- | --- | --- |
| f3db_trimmed | f-3dB error after trim, codes 5 to 10 | at most 10 % | 10.05 % (ss_hot) | open |
| tune_headroom | vtune from the nearer rail | at least 200 mV | 220.5 mV (ss_hot) | met |
| atten_2fc | attenuation at twice the cutoff, codes 5 and 10 | at least 30 dB | 30.77 dB (ff_cold) | met |
| im3 | two-tone IM3, code 10 | at most -45 dBc | -42.47 dBc (ff_hot) | open |
| noise | input noise 10 kHz to 10 MHz, code 10 | at most 200 uV | 137.2 uV (ff_hot) | met |
| pm_diff | differential loop margin | at least 50 deg | 42.4 deg (ss_cold) | open |
| pm_cmfb | common-mode loop margin | at least 45 deg | 56.3 deg (ss_cold) | met |
| pm_tune | tuning loop, servo and body follower margin | at least 45 deg | 72.3 deg (ff_cold) | met |
| offset | output offset, 20 samples, untrimmed | at most 30 mV | 11.45 mV (tt, sample 18) | met |
| supply_current | supply current | at most 15 mA | 9.74 mA (tt) | met |
| function_gain_tt | main function, 5 MHz gain, typical | -1 to 1 dB | -0.84 dB (tt) | met |
| function_reject_tt | main function, 20 MHz rejection, typical | at least 30 dB | 34.85 dB (tt) | met |
| function_gain | main function, 5 MHz gain | -1 to 1 dB | -1.12 dB (ff_hot) | open |
| function_reject | main function, 20 MHz rejection | at least 30 dB | 30.26 dB (ff_cold) | met |
| startup | start-up from the supply ramp | at most 10 us | 4.09 us (ss_cold) | met |
| model_agreement | model against transistors | at most 5 % | no model yet | open |
| f3db_trimmed_mismatch | trimmed f-3dB on 4 mismatch samples, ff_cold and ss_hot (own row) | at most 10 % | 12.08 % (ss_hot, sample 2) | open |
| p1db | input 1 dB compression, code 10 (stretch) | at least 600 mV | 615.1 mV (ff_hot) | met |
| f3db_trimmed_tight | f-3dB error after trim (stretch) | at most 6 % | 10.05 % (ss_hot) | missed |

![Trimmed response at tt](doc/response_tt.png)

The plot is drawn by `python3 -m tools.plot_response` from the trim bench's run folder at tt.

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

biquad_q193 is drawn by `layout/biquad_q193.py` (`make layout`, 401 x 396 um). Its six triode resistors sit in p-well pockets of one deep n-well, each pocket's tap on its resistor's midpoint, with each p and n pair placed about a common centroid. The amplifier's input pair, loads and CMFB pair are interdigitated with dummies, and C1, C2p and C2n are arrays of one 11.92 um MIM unit, C2p and C2n common-centroid. `signoff/biquad_q193.toml` holds its DRC, LVS and extraction and one row on the section alone, and every macro bench simulates its extraction. biquad_q071, biquad_q052, the tuning loop and the bias stay schematics with estimated wire loads.

![biquad_q193](doc/biquad_q193_layout.png)

## Records outside CI

`make crossings` runs the trim, stability and supply benches at seven crossings of the ranges that the five corners leave out (`signoff/crossings/`), and writes `doc/crossings.md`. `make offset-200` runs the offset deck on 200 mismatch samples and writes `doc/offset_200.md`.
