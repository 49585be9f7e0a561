# tatrim

tatrim is a hard macro for the analog baseband of a multistandard satellite and WLAN receiver: a fully differential sixth-order Butterworth low-pass channel filter on SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 85 C). Three balanced active MOSFET-C Rauch biquads are cascaded, with triode nfet_01v8_lvt devices in place of the resistors. A constant-resistance tuning loop sets their common gate voltage, thermometer channel pins select a cutoff of 5 to 10 MHz in 1 MHz steps, and a 4-bit trim set once in production corrects the RC spread. A self-trim (an on-chip tone, a phase detector and a small synthesised controller) can set that trim code on the part itself, without a tester.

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
 trim[3:0] -->[ cal_interface ]--> [ tuning_loop: replica, tap chain, servo, loop amplifier ]--> vtune
 cal_clk, cal_en, rst_n -->[ selftrim controller ]--> busy, tone, LO, trial code --> cal_interface
   tone_source: +-0.72 mA tone into inp/inn    phase_detector on outp/outn --> decision --> selftrim
```

## Results

The datasheet is `doc/datasheet.md`. Its figures come from `bash .ci/run` on a clean clone of commit 49455b3 with an empty HOME (signoff 1.6c, 8 cores), in which every configuration ended in SIGNOFF PASS and which printed a wall time of 42 min 27 s, over the 25 minutes that the CI must hold (it stands in signoff/pending). The run of 9039e4c before it gave the same figures in every row and 36 min 25 s. Every macro bench simulates the five drawn blocks (the three sections, tuning_loop and bias) from their extractions (capacitance only, parallel fingers merged), under circuits/tatrim.sp with its pocket-junction and route estimates and the four self-trim blocks as schematics and RTL. signoff labels these rows "on the schematic" for that reason.

- The block configurations (biquad_q193, biquad_q071, biquad_q052, tuning_loop, bias) each end in SIGNOFF PASS, as before.
- signoff/macro.toml ends in SIGNOFF PASS: DRC, LVS of the filter alone, the LEF view, the area goal (599,123 um2), the trim bench on the whole extraction, and the supply network rows (drop 6.48 mV at tt against 10 mV, worst cut or strap at 71.5 % of its limit at ff_cold).
- signoff/tatrim.toml ends in SIGNOFF PASS: every binding and stretch row is met at every corner with the self-trim in the macro and cal_en low, the self-trim rows are met, and all three planted faults are caught (loop_load_mirror by f3db_trimmed, 23.0 to 237.7 %; channel_pin by model_agreement, 7.70 %; selftrim_abort_shadow by logic_failures, 10).

The table shows each row at each corner in that run, with the figure of the previous release's run (221f588) beside every cell that moved.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| f3db_trimmed | at most 10 % | 1.47 % | 0.24 % | 2.57 % (was 2.56) | 2.95 % (was 2.96) | 2.94 % |
| tune_headroom | at least 200 mV | 519.5 mV | 282.8 mV | 210.0 mV | 768.3 mV | 729.1 mV |
| atten_2fc | at least 30 dB | 37.7 dB | 37.0 dB | 38.3 dB | 35.7 dB | 35.8 dB |
| im3 | at most -45 dBc | -50.9 dBc | -48.7 dBc | -56.6 dBc | -46.5 dBc | -51.0 dBc |
| noise | at most 200 uV | 122.5 uV | 108.7 uV | 129.9 uV | 118.9 uV | 139.7 uV |
| pm_diff | at least 50 deg | 56.4 deg (was 56.6) | 56.5 deg (was 56.6) | 58.7 deg (was 58.9) | 53.5 deg (was 53.8) | 53.1 deg (was 53.4) |
| pm_cmfb | at least 45 deg | 56.9 deg | 54.6 deg (was 54.7) | 57.5 deg | 55.8 deg | 58.6 deg (was 58.7) |
| pm_tune | at least 45 deg | 54.3 deg | 53.4 deg | 58.3 deg | 51.9 deg | 56.8 deg |
| function_gain | -1 to 1 dB | -0.22 dB | -0.25 dB | -0.16 dB | -0.26 dB | -0.22 dB |
| function_reject | at least 30 dB | 38.2 dB | 37.8 dB | 39.4 dB | 35.5 dB | 36.3 dB |
| startup | at most 10 us | 3.86 us | 4.77 us | 4.46 us | 4.03 us | 3.49 us |
| model_agreement | at most 5 %, tt | 0.36 % (was 0.35) | 0.59 % (was 0.60) | 0.81 % (was 0.79) | 0.25 % | 0.50 % (was 0.51) |
| restart (own row) | at most 10 us | 5.19 us (was 5.18) | 5.76 us (was 5.75) | 6.15 us (was 6.14) | 4.74 us (was 4.73) | 6.48 us (was 6.47) |
| p1db (stretch) | at least 600 mV | 1101 mV | 1129 mV | 1107 mV | 1083 mV | 1005 mV |
| f3db_trimmed_tight (stretch) | at most 6 % | 1.47 % | 0.24 % | 2.57 % (was 2.56) | 2.95 % (was 2.96) | 2.94 % |
| selftrim_f3db (own row) | at most 10 % | 1.47 % | 0.24 % | 2.57 % | 2.95 % | 2.94 % |
| selftrim_f3db_tight (own stretch row) | at most 5 % | 1.47 % | 0.24 % | 2.57 % | 2.95 % | 2.94 % |
| selftrim_time (own row) | at most 40 us | 17.98 us | 22.58 us | 22.58 us | 21.98 us | 21.98 us |
| tone_out (own row) | at least 50 mV | 59.5 mV | 59.5 mV | 55.0 mV | 69.7 mV | 70.2 mV |
| tone_cm_shift (own row) | at most 5 mV | 0.34 mV | 0.43 mV | 0.37 mV | 0.06 mV | 0.16 mV |
| detector_phase_corners (own stretch row) | at most 0.5 deg | 0.02 deg | 0.30 deg | 0.05 deg | 0.14 deg | 0.02 deg |
| driver_skew (own row) | at most 20 ps | 8.8 ps | 14.9 ps | 12.9 ps | 6.2 ps | 12.1 ps |
| interface_bits (own row) | 0 | 0 | 0 | 0 | 0 | 0 |

At tt alone: function_gain_tt -0.22 dB, function_reject_tt 38.2 dB, supply_current 11.17 mA with the self-trim idle (at most 15 mA, 12.1 to 13.4 mA while calibrating), offset at most 3.98 mV over 20 mismatch samples (at most 30 mV), detector_phase at most 0.36 deg over 20 mismatch samples (at most 0.5 deg), logic_failures and logic_unknowns 0. f3db_trimmed_mismatch, on four mismatch samples each at ff_cold and ss_hot, where the trim saturates, reads at worst 3.83 % at ff_cold (at most 10 %). The model_agreement cells beyond tt are the project's own stretch row model_agreement_corners. The trim sets code 7 at tt, 0 at ss_cold and ss_hot and 15 at ff_cold and ff_hot. At ff it saturates: 27 C leaves the cutoff 2.8 % high at code 15. The records of the crossings, the 200-sample offset, the trim over process spread and IM3 against tone position are summed up in the datasheet.

![Trimmed response at tt](doc/response_tt.png)

The plot is drawn by `make plots` from the trim bench's folder at tt of that CI run.

## Running it

Two commands set up a fresh machine and run everything:

```
bash tools/setup.sh     # pip packages (numpy, scipy, pytest, matplotlib, klayout); checks ngspice with its d_cosim library, OpenVAF, Icarus Verilog, signoff and the PDK
bash .ci/run            # make test, make osdi, make layout extracted macro-extracted, then signoff run on every configuration in signoff/, prints signoff/pending and its own wall time
```

`make test` runs the unit tests alone. `make sim BENCH=function CORNER=tt` runs one bench at one corner while designing. `make osdi` compiles the Verilog-A model with OpenVAF into build/model. `make layout` draws the five leaf blocks into build/gds, and `make extracted` extracts each with signoff's own extraction (capacitance only) and merges its parallel fingers into one instance each (`tatrim/extraction.py`), the netlists that every macro bench simulates. `make macro` assembles them into build/gds/tatrim.gds and writes the LEF view build/lef/tatrim.lef and the LVS copy of the top-level schematic, and `make macro-extracted` extracts the whole macro for its own configuration. The GDS and the LEF are the two views handed to an integrator; both are built, not committed. `make route-loads` writes the top-level routes' capacitance from that extraction back into circuits/tatrim.sp. `make design` prints the section capacitors from the predistortion and the noise integral.

The project needs these tools on the machine: ngspice 45 with its d_cosim library for Icarus, Icarus Verilog 13, OpenVAF, the SKY130 PDK (sky130A) under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`. `signoff` judges every row of the specification over the corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, and the macro ends there until every row and part of the specification is built.

The self-trim controller (`rtl/selftrim.sv`) is the macro's only synthesised logic. Its Icarus testbench runs as the logic bench, and the selftrim bench runs it inside ngspice through d_cosim, so Icarus Verilog with its ngspice library (ivlng) must be on the machine as well. Its OpenROAD flow comes with the drawing of the self-trim blocks and stands in `signoff/pending`.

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
| cal_clk | input | Self-trim clock, four times the cutoff of the channel code while calibrating (40 MHz at code 10) |
| cal_en | input | A rising edge starts a self-trim. Falling before cal_done aborts it and restores the register |
| rst_n | input | Clears the self-trim controller, active low |
| trim_src | input | High: the tuning loop takes the self-trim register. Low: the trim pins. During a search it takes the trial code |
| cal_done | output | Self-trim finished, until the next rising edge of cal_en or rst_n |
| cal_err | output | Channel code not thermometer, or the search saturated beyond the self-trim budget |
| cal_code0 to cal_code3 | output | The self-trim register, cal_code0 the LSB |

## Trim

The procedure in `tatrim/trim.py` takes f-3dB at channel codes 5, 8 and 10 with the nominal trim code 7 at 27 C, fits one common scale factor s to the ratios of measured to target cutoff, and picks the code k whose tap R(k) = R0 (0.75 + 0.03 k) lies nearest to R(7) s, clamped to 0 to 15. It reports the predicted residual and whether the code saturated, and refuses fewer than three measurements, a value that is not a positive finite number, a code outside 5 to 10 and a ratio spread above 10 %. Every bench that judges a trimmed figure runs this procedure on the transistors first.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| circuits/ | One hand-written SPICE subcircuit a block |
| benches/ | ngspice decks and the Python command benches that signoff runs |
| model/ | The Verilog-A model (rauch_section, tuning_loop) and the subcircuit that ties it to the macro's pins |
| tatrim/ | Measurement, trim, model fit and ngspice runner code |
| rtl/ | The self-trim controller, its generated target table and its self-checking Icarus testbench |
| design/ | Section sizing: predistortion and noise integral |
| tools/ | Set-up, record and plot scripts for the make targets outside CI |
| tests/ | pytest tests, with the inputs we wrote in tests/cases/ |
| signoff/ | Configuration, the locked limits and the pending list |
| layout/ | The klayout.db scripts that draw each block (biquad_q193.py; lite_section.py for biquad_q071 and biquad_q052; tuning_loop.py; bias.py), the assembly (tatrim.py), the LEF writer (lef.py) and the shared module of rows, pockets, resistor runs, MIM arrays and channel (drawing.py) |
| doc/ | Datasheet, design review table, crossing, offset, trim-spread and IM3 tone records, layout pictures, notes on each design failure met |

## Layout

Every block is drawn by a short klayout.db script (`make layout`) that takes every device's W, L, finger count and nets from the block's schematic, and all share one module of drawing primitives, `layout/drawing.py` (rows, pockets, resistor runs, MIM arrays and the straight channel runs). In each section the six triode resistors sit in p-well pockets of one deep n-well, each pocket's tap on its resistor's midpoint, with each p and n pair placed about a common centroid, and the amplifier's input pair, loads and CMFB pair are interdigitated with dummies. C1, C2p and C2n are arrays of one MIM unit, C1 split with the plates of one half swapped and C2p and C2n common-centroid. In the tuning loop the replica is the filter's triode_res cell in a pocket of its own, the 30 + 2 current units form one array with the tap units at its centre and dummies at both ends, the tap chain is one run of 40 identical segments with a dummy at each end and R_x beside it, and the loop amplifier's, the servo's and the share's pairs are interleaved with dummies. The bias copies sit in one row about the diode, with dummies. MIM capacitors lie over device rows whose wiring stays on met1 and met2. Each block has its own configuration with DRC in both of the kit's decks, LVS, a capacitance-only extraction and one row on the block alone.

The assembly (`layout/tatrim.py`) places the three sections in one row in signal order over the loop, with the bias above biquad_q071. Every top-level net runs on met5 from its leaf pin to one line of a met4 spine between biquad_q193 and biquad_q071, each differential pair at equal length and width, vtune between vss shields, and the 18 pins sit on met4 at the top edge. The supplies run on wide met5 over the leaves, which hold no met5 of their own: vdd down the left edge and vss down the right, each with a plane beside the trunks that it feeds and 5 um fingers with via stacks every 24 um along every long trunk, and each rail has a pin at the top of its own edge strap and another over the opposite side's plane. `tools/supply_network.py` reads the assembled GDS and gives each leaf's resistance from the pins, the IR drop and the current per cut and per um of width against the kit's technology LEF, at the currents that the supply_network bench of signoff/macro.toml reads for each leaf at the corner (at tt the worst drop was 6.48 mV against 10 mV and the worst cut carried 69 % of its limit). signoff/macro.toml holds DRC and LVS of the whole, the LEF view, the area goal, the supply network rows and the trim bench on the full extraction.

The assembly holds the drawn filter alone until the self-trim blocks are drawn. By that choice its LVS copy of circuits/tatrim.sp (`tools/lvs_schematic.py`, written to build/netlists/tatrim.sp) leaves out the controller, cal_interface, tone_source and phase_detector with their ten pins, and ties the loop's trim inputs to the trim pins as the drawn assembly does. Every bench of signoff/tatrim.toml simulates the schematic macro with the self-trim blocks in it.

| Block | Size | Area | Source |
| --- | --- | --- | --- |
| biquad_q193 | 399.2 x 505.4 um | 201,761 um2 | biquad_q193.area_um2 of signoff/biquad_q193.toml |
| biquad_q071 | 219.5 x 366.7 um | 80,473 um2 | biquad_q071.area_um2 of signoff/biquad_q071.toml |
| biquad_q052 | 219.5 x 379.5 um | 83,290 um2 | biquad_q052.area_um2 of signoff/biquad_q052.toml |
| tuning_loop | 841.7 x 138.2 um | 116,334 um2 | tuning_loop.area_um2 of signoff/tuning_loop.toml |
| bias | 42.0 x 15.0 um | 628 um2 | bias.area_um2 of signoff/bias.toml |
| tatrim (assembled) | 913.9 x 655.6 um | 599,123 um2 (0.599 mm2, budget 0.6 mm2) | tatrim.area_um2 of signoff/macro.toml |

Every area is from the CI run of 221f588 above.

![tatrim](doc/tatrim_layout.png)

![tuning_loop](doc/tuning_loop_layout.png)

![biquad_q193](doc/biquad_q193_layout.png) ![biquad_q071](doc/biquad_q071_layout.png) ![biquad_q052](doc/biquad_q052_layout.png)

The pictures are drawn by `layout/render.py` from the GDS that `make layout` and `make macro` write on commit 221f588, the GDS of the CI run above; the whole macro's picture adds the top-level met4 and met5 (`--routes`).

## Records outside CI

`make crossings` runs the trim, stability and supply benches at seven crossings of the ranges that the five corners leave out (`signoff/crossings/`), and writes `doc/crossings.md`. `make offset-200` runs the offset deck on 200 mismatch samples and writes `doc/offset_200.md`. `make spread` fits the model to block runs at the transistor, resistor and capacitor corners, runs the trim procedure and the self-trim's search on the model over process spread, and writes `doc/trim_spread.md` and its plot. `make im3-tones` runs the trim step and one two-tone transient for each tone pair at 0.2, 0.3 and 0.4 of the cutoff, at codes 5 and 10, at tt and ff_cold (`signoff/im3_tones/`), and writes `doc/im3_tones.md` and its plot.
