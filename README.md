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

The datasheet is `doc/datasheet.md`. Its figures come from `bash .ci/run` on a clean clone of commit 602f207 with an empty HOME (signoff 1.6c, 8 cores), which ended with exit 0 after 17 min 19 s. Every macro bench simulates biquad_q193 from its extraction (capacitance only) and the other blocks (biquad_q071, biquad_q052, tuning loop, bias) as schematics with estimated wire loads.

- signoff/biquad_q193.toml ends in SIGNOFF PASS: DRC clean in both decks, LVS matched, the section gain row met (-0.34 to -0.45 dB against -0.6 to 0.2 dB), and the planted layout fault caught.
- signoff/tatrim.toml ends in SIGNOFF PASS: every binding row is met at every corner, and both planted circuit faults are caught. The stretch row f3db_trimmed_tight (at most 6 %) is missed at ff_cold with 8.37 %. It gates nothing and stands on `signoff/pending` as the project's one open item.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| f3db_trimmed | at most 10 % | 0.09 % | 1.02 % | 5.29 % | 8.37 % | 3.01 % |
| tune_headroom | at least 200 mV | 516.9 mV | 282.1 mV | 224.7 mV | 757.9 mV | 729.0 mV |
| atten_2fc | at least 30 dB | 37.0 dB | 36.4 dB | 39.6 dB | 33.1 dB | 35.7 dB |
| im3 | at most -45 dBc | -51.0 dBc | -48.5 dBc | -55.6 dBc | -47.7 dBc | -51.1 dBc |
| noise | at most 200 uV | 122.2 uV | 109.0 uV | 134.8 uV | 114.9 uV | 140.5 uV |
| pm_diff | at least 50 deg | 55.8 deg | 58.7 deg | 58.5 deg | 52.2 deg | 50.9 deg |
| pm_cmfb | at least 45 deg | 59.9 deg | 55.7 deg | 60.5 deg | 60.0 deg | 63.4 deg |
| pm_tune | at least 45 deg | 53.5 deg | 56.1 deg | 53.3 deg | 51.4 deg | 50.7 deg |
| function_gain | -1 to 1 dB | -0.01 dB | -0.02 dB | 0.11 dB | -0.10 dB | -0.05 dB |
| function_reject | at least 30 dB | 37.7 dB | 37.5 dB | 41.0 dB | 33.2 dB | 36.4 dB |
| startup | at most 10 us | 4.03 us | 4.58 us | 4.38 us | 3.88 us | 3.58 us |
| model_agreement | at most 5 %, tt | 0.34 % | 0.57 % | 0.68 % | 0.22 % | 0.47 % |
| restart (own row) | at most 10 us | 4.58 us | 5.65 us | 5.15 us | 4.10 us | 4.85 us |
| p1db (stretch) | at least 600 mV | 1103 mV | 1130 mV | 1103 mV | 1088 mV | 1007 mV |
| f3db_trimmed_tight (stretch) | at most 6 % | 0.09 % | 1.02 % | 5.29 % | 8.37 %, missed | 3.01 % |

At tt alone: function_gain_tt -0.01 dB, function_reject_tt 37.7 dB, supply_current 11.16 mA (at most 15 mA), offset at most 7.60 mV over 20 mismatch samples (at most 30 mV, sigma 3.13 mV). f3db_trimmed_mismatch, on four mismatch samples each where the trim saturates, reads at worst 9.30 % at ff_cold (at most 10 %). The model_agreement cells beyond tt are the project's own stretch row model_agreement_corners. The records of the crossings, the 200-sample offset and the trim over process spread are summed up in the datasheet.

![Trimmed response at tt](doc/response_tt.png)

The plot is drawn by `make plots` from the trim bench's folder at tt of that CI run.

## Running it

Two commands set up a fresh machine and run everything:

```
bash tools/setup.sh     # pip packages (numpy, scipy, pytest, matplotlib, klayout); checks ngspice, OpenVAF, signoff and the PDK
bash .ci/run            # make test, make osdi, make layout, then signoff run on every configuration in signoff/, then prints signoff/pending
```

`make test` runs the unit tests alone. `make sim BENCH=function CORNER=tt` runs one bench at one corner while designing. `make osdi` compiles the Verilog-A model with OpenVAF into build/model. `make design` prints the section capacitors from the predistortion and the noise integral.

The project needs these tools on the machine: ngspice 45, OpenVAF, the SKY130 PDK (sky130A) under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`. `signoff` judges every row of the specification over the corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, and the macro ends there until every row and part of the specification is built.

The macro has no synthesised logic. Its channel and trim pins drive transmission gates and inverters inside the blocks that they switch, so there is no logic bench and no OpenROAD flow.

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

The procedure in `tatrim/trim.py` takes f-3dB at channel codes 5, 8 and 10 with the nominal trim code 7 at 27 C, fits one common scale factor s to the ratios of measured to target cutoff, and picks the code k whose tap R(k) = R0 (0.745 + 0.03 k) lies nearest to R(7) s, clamped to 0 to 15. It reports the predicted residual and whether the code saturated, and refuses fewer than three measurements, a value that is not a positive finite number, a code outside 5 to 10 and a ratio spread above 10 %. Every bench that judges a trimmed figure runs this procedure on the transistors first.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | One hand-written SPICE subcircuit a block |
| benches/ | ngspice decks and the Python command benches that signoff runs |
| model/ | The Verilog-A model (rauch_section, tuning_loop) and the subcircuit that ties it to the macro's pins |
| tatrim/ | Measurement, trim, model fit and ngspice runner code |
| design/ | Section sizing: predistortion and noise integral |
| tools/ | Set-up, record and plot scripts for the make targets outside CI |
| tests/ | pytest tests, with the inputs we wrote in tests/cases/ |
| signoff/ | Configuration, the locked limits and the pending list |
| layout/ | The klayout.db script that draws biquad_q193, and its picture |
| doc/ | Datasheet, design review table, crossing, offset and trim-spread records, notes on each design failure met |

## Layout

biquad_q193 is drawn by `layout/biquad_q193.py` (`make layout`, 401 x 507 um). Its six triode resistors sit in p-well pockets of one deep n-well, each pocket's tap on its resistor's midpoint, with each p and n pair placed about a common centroid. The amplifier's input pair, loads and CMFB pair are interdigitated with dummies, and C1, C2p and C2n are arrays of one 11.92 um MIM unit, C2p and C2n common-centroid. `signoff/biquad_q193.toml` holds its DRC, LVS and extraction and one row on the section alone, and every macro bench simulates its extraction. biquad_q071, biquad_q052, the tuning loop and the bias stay schematics with estimated wire loads.

![biquad_q193](doc/biquad_q193_layout.png)

## Records outside CI

`make crossings` runs the trim, stability and supply benches at seven crossings of the ranges that the five corners leave out (`signoff/crossings/`), and writes `doc/crossings.md`. `make offset-200` runs the offset deck on 200 mismatch samples and writes `doc/offset_200.md`. `make spread` fits the model to block runs at the transistor, resistor and capacitor corners, runs the trim procedure on the model over process spread, and writes `doc/trim_spread.md` and its plot. `make im3-tones` runs the trim step and one two-tone transient for each tone pair at 0.2, 0.3 and 0.4 of the cutoff, at codes 5 and 10, at tt and ff_cold (`signoff/im3_tones/`), and writes `doc/im3_tones.md` and its plot.
