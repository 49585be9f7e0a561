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

The datasheet is `doc/datasheet.md`. Its figures come from `bash .ci/run` on a clean clone of commit fff7263 with an empty HOME (signoff 1.6c, 8 cores), in which every configuration ended in SIGNOFF PASS and which printed a wall time of 17 min 21 s. Its circuits and layout scripts draw the same cells as those of commit bc33bbe. Every macro bench simulates the three sections from their extractions (capacitance only, parallel fingers merged) and the tuning loop and the bias as schematics with estimated wire loads.

- signoff/biquad_q193.toml, signoff/biquad_q071.toml and signoff/biquad_q052.toml each end in SIGNOFF PASS: DRC clean in both decks, LVS matched (371, 330 and 338 devices), and the section gain row met (-0.34 to -0.45, -0.27 to -0.39 and -0.26 to -0.38 dB against -0.6 to 0.2 dB). The planted layout fault of biquad_q193 is caught by its LVS.
- signoff/tatrim.toml ends in SIGNOFF PASS: every binding row and every stretch row is met at every corner, and both planted circuit faults are caught with the sections drawn (channel_pin by model_agreement, 7.70 % at tt; loop_load_mirror by f3db_trimmed, 21.4 to 222.5 % at all five corners). `signoff/pending` is empty.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| f3db_trimmed | at most 10 % | 1.45 % | 0.12 % | 2.63 % | 3.06 % | 2.88 % |
| tune_headroom | at least 200 mV | 519.5 mV | 282.5 mV | 210.3 mV | 768.1 mV | 729.2 mV |
| atten_2fc | at least 30 dB | 37.7 dB | 36.9 dB | 38.3 dB | 35.7 dB | 35.8 dB |
| im3 | at most -45 dBc | -50.8 dBc | -48.6 dBc | -56.6 dBc | -46.3 dBc | -50.9 dBc |
| noise | at most 200 uV | 122.5 uV | 108.6 uV | 130.0 uV | 118.8 uV | 139.7 uV |
| pm_diff | at least 50 deg | 57.0 deg | 56.8 deg | 59.3 deg | 54.2 deg | 53.9 deg |
| pm_cmfb | at least 45 deg | 57.0 deg | 54.7 deg | 57.6 deg | 56.0 deg | 58.8 deg |
| pm_tune | at least 45 deg | 54.1 deg | 56.4 deg | 53.4 deg | 51.7 deg | 51.0 deg |
| function_gain | -1 to 1 dB | -0.22 dB | -0.25 dB | -0.16 dB | -0.26 dB | -0.22 dB |
| function_reject | at least 30 dB | 38.2 dB | 37.8 dB | 39.4 dB | 35.5 dB | 36.4 dB |
| startup | at most 10 us | 4.35 us | 4.65 us | 4.38 us | 3.86 us | 3.49 us |
| model_agreement | at most 5 %, tt | 0.34 % | 0.59 % | 0.80 % | 0.24 % | 0.51 % |
| restart (own row) | at most 10 us | 5.07 us | 5.58 us | 6.02 us | 4.64 us | 6.39 us |
| p1db (stretch) | at least 600 mV | 1101 mV | 1129 mV | 1107 mV | 1083 mV | 1005 mV |
| f3db_trimmed_tight (stretch) | at most 6 % | 1.45 % | 0.12 % | 2.63 % | 3.06 % | 2.88 % |

At tt alone: function_gain_tt -0.22 dB, function_reject_tt 38.2 dB, supply_current 11.12 mA (at most 15 mA), offset at most 3.99 mV over 20 mismatch samples (at most 30 mV, sigma 2.40 mV). f3db_trimmed_mismatch, on four mismatch samples each at ff_cold and ss_hot, where the trim saturates, reads at worst 5.80 % at ff_cold (at most 10 %). The model_agreement cells beyond tt are the project's own stretch row model_agreement_corners. The trim sets code 7 at tt, 0 at ss_cold and ss_hot and 15 at ff_cold and ff_hot. At ff it saturates: 27 C leaves the cutoff 2.9 % high at code 15. The records of the crossings, the 200-sample offset, the trim over process spread and IM3 against tone position are summed up in the datasheet.

![Trimmed response at tt](doc/response_tt.png)

The plot is drawn by `make plots` from the trim bench's folder at tt of that CI run.

## Running it

Two commands set up a fresh machine and run everything:

```
bash tools/setup.sh     # pip packages (numpy, scipy, pytest, matplotlib, klayout); checks ngspice, OpenVAF, signoff and the PDK
bash .ci/run            # make test, make osdi, make layout extracted, then signoff run on every configuration in signoff/, prints signoff/pending and its own wall time
```

`make test` runs the unit tests alone. `make sim BENCH=function CORNER=tt` runs one bench at one corner while designing. `make osdi` compiles the Verilog-A model with OpenVAF into build/model. `make layout` draws the three sections into build/gds, and `make extracted` extracts each with signoff's own extraction (capacitance only) and merges its parallel fingers into one instance each (`tatrim/extraction.py`), the netlist that every macro bench simulates. `make design` prints the section capacitors from the predistortion and the noise integral.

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

The procedure in `tatrim/trim.py` takes f-3dB at channel codes 5, 8 and 10 with the nominal trim code 7 at 27 C, fits one common scale factor s to the ratios of measured to target cutoff, and picks the code k whose tap R(k) = R0 (0.75 + 0.03 k) lies nearest to R(7) s, clamped to 0 to 15. It reports the predicted residual and whether the code saturated, and refuses fewer than three measurements, a value that is not a positive finite number, a code outside 5 to 10 and a ratio spread above 10 %. Every bench that judges a trimmed figure runs this procedure on the transistors first.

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
| layout/ | The klayout.db scripts that draw the sections (biquad_q193.py; lite_section.py for biquad_q071 and biquad_q052) and their shared module of rows, pockets, MIM arrays and channel (drawing.py) |
| doc/ | Datasheet, design review table, crossing, offset, trim-spread and IM3 tone records, layout pictures, notes on each design failure met |

## Layout

The three sections are drawn by short klayout.db scripts (`make layout`) that take every device's W, L, finger count and nets from the block's schematic and share one module of drawing primitives, `layout/drawing.py` (rows, pockets, MIM arrays and the straight channel runs). `layout/biquad_q193.py` draws biquad_q193 and `layout/lite_section.py` draws biquad_q071 and biquad_q052. In each section the six triode resistors sit in p-well pockets of one deep n-well, each pocket's tap on its resistor's midpoint, with each p and n pair placed about a common centroid, and the amplifier's input pair, loads and CMFB pair are interdigitated with dummies. C1, C2p and C2n are arrays of one MIM unit, C1 split with the plates of one half swapped and C2p and C2n common-centroid. In biquad_q071 and biquad_q052 the units form interleaved grids partly over the device rows, whose wiring stays on met1 and met2. Each section has its own configuration (`signoff/biquad_q193.toml`, `signoff/biquad_q071.toml`, `signoff/biquad_q052.toml`) with DRC in both of the kit's decks, LVS, a capacitance-only extraction and one row on the section alone, and every macro bench simulates all three extractions. The tuning loop and the bias are schematics with estimated wire loads until they are drawn.

| Block | Size | Area | Source |
| --- | --- | --- | --- |
| biquad_q193 | 399.2 x 505.4 um | 201,761 um2 | biquad_q193.area_um2 of signoff/biquad_q193.toml in the CI run of fff7263 |
| biquad_q071 | 219.5 x 366.7 um | 80,473 um2 | biquad_q071.area_um2 of signoff/biquad_q071.toml in the CI run of fff7263 |
| biquad_q052 | 219.5 x 379.5 um | 83,290 um2 | biquad_q052.area_um2 of signoff/biquad_q052.toml in the CI run of fff7263 |

![biquad_q193](doc/biquad_q193_layout.png) ![biquad_q071](doc/biquad_q071_layout.png) ![biquad_q052](doc/biquad_q052_layout.png)

The pictures are drawn by `layout/render.py` from the GDS that `make layout` writes on commit fff7263, the GDS of the CI run above (drawn again from it, the pictures came out byte for byte the same as those drawn from commit bc33bbe).

## Records outside CI

`make crossings` runs the trim, stability and supply benches at seven crossings of the ranges that the five corners leave out (`signoff/crossings/`), and writes `doc/crossings.md`. `make offset-200` runs the offset deck on 200 mismatch samples and writes `doc/offset_200.md`. `make spread` fits the model to block runs at the transistor, resistor and capacitor corners, runs the trim procedure on the model over process spread, and writes `doc/trim_spread.md` and its plot. `make im3-tones` runs the trim step and one two-tone transient for each tone pair at 0.2, 0.3 and 0.4 of the cutoff, at codes 5 and 10, at tt and ff_cold (`signoff/im3_tones/`), and writes `doc/im3_tones.md` and its plot.
