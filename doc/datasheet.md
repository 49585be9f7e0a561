# tatrim datasheet

tatrim is a fully differential sixth-order Butterworth low-pass channel filter for the analog baseband of a multistandard satellite and WLAN receiver, delivered as a hard macro on SKY130 at 1.8 V. Three balanced active MOSFET-C Rauch biquads are cascaded in falling Q, with triode nfet_01v8_lvt units in place of the resistors. A constant-resistance tuning loop sets the common gate voltage of every unit, five thermometer channel pins select a cutoff of 5 to 10 MHz in 1 MHz steps, and a 4-bit trim, set once in production at 27 C, corrects the spread of the resistor and capacitor product. The macro contains no synthesised logic. Its channel and trim inputs drive transmission gates and inverters inside the blocks that they switch, so there is no logic bench and no OpenROAD flow.

## Block diagram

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

| Block | Contents |
| --- | --- |
| biquad_q193 | First section, drawn and extracted. fd_amp (two-stage Miller, lvt pmos input pair, resistive CM sense, CMFB on the first stage), six triode resistors of ten units, C1 of 97 and C2 of 6 MIM units of 11.92 um |
| biquad_q071, biquad_q052 | Second and third sections on fd_amp_lite, schematics with estimated wire loads |
| triode_res | Ten parallel units of two lvt cells (W/L 1.4/0.75) in series, units 6 to 10 switched by channel, body on the resistor's midpoint in a deep n-well pocket |
| tuning_loop | Ten-unit replica held about vcm by a servo, 16-tap res_high_po chain, transmission-gate tree for trim[3:0], loop amplifier, 16 pF reservoir on vtune |
| bias | nmos diode on iref and its mirrors to the amplifiers and the loop |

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

## Operating conditions

| Parameter | Value |
| --- | --- |
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| Process | SKY130 ss, tt and ff transistors; res_high_po and MIM at their low and high corners |
| Source | 100 ohm differential, 0.5 V common mode |
| Load | 1 pF on each output |
| Reference current | 10 uA |
| Trim | Set once at 27 C at the part's process and supply, then held over temperature |

Every figure in this datasheet assumes a reference current that is constant over temperature. The replica and the tap's bench copy follow iref, but the tap's temperature share does not, so the held cutoff moves with iref by about a sixth of its change. With iref 1 % high and the trim held at code 7, the cutoff rose by 0.16 to 0.18 % at codes 5 to 10 (trim bench at tt with `--at iref=1.01e-5`, commit 05373e8). An iref that drifts by 1000 ppm/K therefore moves the cutoff by about +170 ppm/K, which is +1.0 % at 85 C and -0.5 % at 0 C against 27 C.

## Performance

Every figure below comes from `bash .ci/run` on a clean clone of commit 602f207 with an empty HOME, unless it names another run. That run ended with exit 0 after 17 min 19 s, and signoff/biquad_q193.toml and signoff/tatrim.toml both ended in SIGNOFF PASS. The macro benches simulate biquad_q193 from its extraction (capacitance only) and the other blocks as schematics with estimated wire loads, so their source is written as extracted + schematic. The model figures compare the Verilog-A model with that same macro. Each trimmed figure is taken at the code that the trim procedure sets on the transistors at 27 C for the corner's process and supply.

| Row | Limit | Worst | Where | Source |
| --- | --- | --- | --- | --- |
| f3db_trimmed: f-3dB error after trim, codes 5 to 10 | at most 10 % | 8.37 % | ff_cold (trim code 15) | extracted + schematic |
| tune_headroom: vtune from the nearer rail after trim | at least 200 mV | 224.7 mV | ss_hot | extracted + schematic |
| atten_2fc: attenuation at twice the cutoff, codes 5 and 10 | at least 30 dB | 33.1 dB | ff_cold | extracted + schematic |
| im3: two-tone IM3 at code 10, 2.0 and 2.2 MHz, 150 mV peak differential each | at most -45 dBc | -47.7 dBc | ff_cold | extracted + schematic |
| noise: input-referred, 10 kHz to 10 MHz, code 10 | at most 200 uVrms | 140.5 uVrms | ff_hot | extracted + schematic, .noise |
| pm_diff: each amplifier's differential loop | at least 50 deg | 50.9 deg | ff_hot | extracted + schematic |
| pm_cmfb: each amplifier's CMFB loop | at least 45 deg | 55.7 deg | ss_cold | extracted + schematic |
| pm_tune: tuning loop and replica servo | at least 45 deg | 50.7 deg | ff_hot | extracted + schematic |
| offset: differential output offset, untrimmed, 20 mismatch samples | within 30 mV | 7.60 mV (sigma 3.13 mV) | tt | extracted + schematic |
| supply_current: idle | at most 15 mA | 11.16 mA | tt | extracted + schematic |
| power: idle supply current times the 1.8 V supply | none | 20.09 mW | tt | extracted + schematic, supply bench by `signoff sim` on commit cd10d95 (11.159 mA) |
| function_gain_tt: 5 MHz tone after a switch from code 5 to 10 | -1 to 1 dB | -0.01 dB | tt | extracted + schematic |
| function_reject_tt: 20 MHz tone below the 5 MHz tone | at least 30 dB | 37.7 dB | tt | extracted + schematic |
| function_gain | -1 to 1 dB | 0.11 and -0.10 dB | ss_hot, ff_cold | extracted + schematic |
| function_reject | at least 30 dB | 33.2 dB | ff_cold | extracted + schematic |
| startup: supply ramp end to vtune and every output common mode settled | at most 10 us | 4.58 us | ss_cold | extracted + schematic |
| model_agreement: model against transistors, codes 5 to 10 | at most 5 % | 0.34 % | tt | model against extracted + schematic |
| p1db (stretch): input 1 dB compression, code 10 | at least 600 mV | 1007 mV | ff_hot | extracted + schematic |
| f3db_trimmed_tight (stretch) | at most 6 % | 8.37 %, missed | ff_cold | extracted + schematic |
| restart (own row): settling from every output at 1.55 V, codes 5 and 7 | at most 10 us | 5.65 us | ss_cold | extracted + schematic |
| f3db_trimmed_mismatch (own row): trimmed error on 4 mismatch samples each | at most 10 % | 9.30 % | ff_cold | extracted + schematic |
| model_agreement_corners (own stretch row) | at most 5 % | 0.68 % | ss_hot | model against extracted + schematic |
| section_gain of biquad_q193 alone (signoff/biquad_q193.toml) | -0.6 to 0.2 dB | -0.34 to -0.45 dB | | extracted |

Every binding row is met. The stretch row f3db_trimmed_tight is missed at ff_cold. It gates nothing, so signoff passes, and it stands on the pending list as the project's own open item. There the untrimmed cutoff is 1.366 times its target at 27 C, beyond the 1.287 that trim code 15 reaches from the nominal code (R(15) over R(6)), and the cold drift adds to the shortfall. Reaching 6 % would need a wider trim window, which is a change of the tap chain that was not attempted.

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| f3db_trimmed (%) | 0.09 | 1.02 | 5.29 | 8.37 | 3.01 |
| tune_headroom (mV) | 516.9 | 282.1 | 224.7 | 757.9 | 729.0 |
| atten_2fc (dB) | 37.0 | 36.4 | 39.6 | 33.1 | 35.7 |
| im3 (dBc) | -51.0 | -48.5 | -55.6 | -47.7 | -51.1 |
| noise (uVrms) | 122.2 | 109.0 | 134.8 | 114.9 | 140.5 |
| pm_diff (deg) | 55.8 | 58.7 | 58.5 | 52.2 | 50.9 |
| pm_cmfb (deg) | 59.9 | 55.7 | 60.5 | 60.0 | 63.4 |
| pm_tune (deg) | 53.5 | 56.1 | 53.3 | 51.4 | 50.7 |
| function_gain (dB) | -0.01 | -0.02 | 0.11 | -0.10 | -0.05 |
| function_reject (dB) | 37.7 | 37.5 | 41.0 | 33.2 | 36.4 |
| startup (us) | 4.03 | 4.58 | 4.38 | 3.88 | 3.58 |
| restart (us) | 4.58 | 5.65 | 5.15 | 4.10 | 4.85 |
| p1db (mV) | 1103 | 1130 | 1103 | 1088 | 1007 |
| model against transistors (%) | 0.34 | 0.57 | 0.68 | 0.22 | 0.47 |

The linearity, noise, stability, start-up and switching figures come from the transistors only. The model is linear, noiseless and static, and serves the cutoff and the trim.

![Trimmed response at tt](response_tt.png)

![Input-referred noise density at tt](noise_tt.png)

![Two-tone output spectrum at tt](spectrum_tt.png)

The three plots are drawn by `make plots RUN=...` (tools/plot_response.py, tools/plot_noise.py and tools/plot_spectrum.py) from the trim, noise and im3 bench folders at tt of the CI run above. The spectrum shows the third-order products near 6.2 and 6.4 MHz (2f1 + f2 and f1 + 2f2) above the IM3 products at 1.8 and 2.4 MHz, since they fall inside the 10 MHz band.

### Planted faults

| Fault | Slip | Row that fails |
| --- | --- | --- |
| tests/faults/loop_load_mirror.patch | One device of the loop amplifier's load mirror twice as wide | f3db_trimmed at all five corners |
| tests/faults/channel_pin.patch | Unit 7's switch on ch0 in biquad_q071 and in biquad_q052 | model_agreement at tt |
| tests/faults/c2_wrong_output.patch (signoff/biquad_q193.toml) | C2p strapped to its own side's output in the layout | LVS of biquad_q193 |

Each fault is planted by signoff in a copy of the project, and each was caught in the CI run above.

## Trim procedure

The procedure in `tatrim/trim.py` measures f-3dB at channel codes 5, 8 and 10 with the nominal trim code 6 at 27 C. It fits one common scale factor s to the three ratios of measured to target cutoff and picks the code k whose tap R(k) = R0 (0.76 + 0.03 k) lies nearest to R(6) s, clamped to 0 to 15. It reports the predicted residual and whether the code saturated. It refuses fewer than three measurements, a value that is not a positive finite number, a code outside 5 to 10 and a ratio spread above 10 %. Every bench that judges a trimmed figure runs this procedure on the transistors first, and the trim over spread below runs the same code on the model.

The tap carries a share of its current, V_x / R_x from the kit's vertical pnp, that falls with temperature and cancels the tap chain's +514 ppm/K, so the held cutoff moves little from its value at 27 C. The share also narrows the resistor spread that the window must cover. The window of 15 steps of 0.03 R0 spans 0.78 to 1.25 times the nominal tap R(7). Its low end is where ss at 27 C trims (code 0), and its high end leaves ff at 27 C about 2.5 % short at code 15, saturated, because taking the rest would cost IM3 at ff_cold. The largest trimmed errors are at ss_hot, where the cutoff drifts by about -2.2 % from 27 to 85 C, most of it from the loop amplifier's offset, and at ff_cold.

## Behavioural model

The model is Verilog-A under `model/`, compiled by OpenVAF (`make osdi`) and loaded into ngspice as OSDI. `model/tatrim_model.sp` ties it to the macro's pins.

- `rauch_section` holds one section's nodal equations. Each of its six resistors is a conductance n g(vg - vch), with n = 5 plus the channel pins high, vch the middle of the resistor's two ends, and g = beta x / (1 + theta x), x = knee ln(1 + exp((vg - vch - vt0) / knee)). Each resistor also carries the gate capacitance of its on units as a uniform RC line (cg/2 at each end, -cg/6 across). C1 sits between the x nodes, C2 from each amplifier input to the opposite output, and grounded loads at the input, x, amplifier-input and output nodes. The amplifier is a single pole a0 / (1 + s / 2 pi fp) behind rout on each side, about vcm plus its output common-mode offset.
- `tuning_loop` holds vtune where the replica's conductance equals the tap's, ln(10 g(vtune - vcm) (1 + d(k)) R(k)) = 0, with R(k) = rtap0 + rtap_step k and d(k) the filter unit against the replica, a parabola in the trim code k.

The model bench (`benches/model.py`, signoff bench `model`) fits every parameter at the corner from block runs through the kit's models, with the drawn biquad_q193 extracted:

| Block run | Parameters |
| --- | --- |
| Gate sweep of one ten-unit resistor, 2 mV across it at vcm, and its gate admittance at 1.3 V | beta, vt0, theta, knee (fitted from 0.6 to 1.2 V above vcm), cg |
| Settled tuning loop at trim codes 0, 5, 10 and 15 | rtap0, rtap_step, d(k) |
| Each amplifier in open loop, unloaded and into its section's resistors at code 10 | a0, fp, rout (from the gains at 1 kHz and 10 MHz), output common mode, input capacitance |
| Each section's capacitance matrix with the supply up and every device off, less a bare amplifier | C1, C2 and the grounded loads |

The fit code is `tatrim/fit.py`, whose tests recover a known conductance law, a single-pole amplifier, a loop and a capacitance matrix and refuse missing or garbled results. The bench then runs the production trim on the transistors at 27 C, runs the model and the transistors at codes 5 to 10 at that trim code, and prints the worst f-3dB difference. It also runs the trim on the model and prints the model's own trim code.

| Corner | Trim code, transistors and model | Model against transistors, codes 5 to 10 |
| --- | --- | --- |
| tt | 7, 7 | -0.08 to +0.34 % |
| ss_cold | 0, 0 | +0.15 to +0.57 % |
| ss_hot | 0, 0 | +0.25 to +0.68 % |
| ff_cold | 15, 15 | -0.18 to +0.22 % |
| ff_hot | 15, 15 | -0.47 to +0.01 % |

Untrimmed at 27 C, with the nominal trim code, the model stays within -0.20 to +0.35 % of the transistors at codes 5, 8 and 10 at every corner.

The planted fault `tests/faults/channel_pin.patch` wires a channel switch to the wrong pin in two schematic sections. The block runs tie every gate together and cannot see it, and model_agreement fails at tt (7.03 % at code 6 in the CI run above).

## Trim over process spread

`make spread` fits the model at five corners of the kit (ss, tt and ff transistors with typical resistors and capacitors, and low and high resistors and capacitors with typical transistors), each at 1.62, 1.8 and 1.98 V and at 0, 27 and 85 C. It then draws 200 parts at each supply, each with a transistor, a resistor-sheet and a MIM position uniform between the kit's corners (seed 1), interpolates the model's parameters for each part, trims the part at 27 C with `tatrim/trim.py` on the model, and holds it at 0, 27 and 85 C. The record is `doc/trim_spread.md`, made on commit cf2e686.

| Figure | Value |
| --- | --- |
| Parts within 10 % at every code and temperature | 600 of 600 |
| Parts within 6 % | 597 of 600 (99.5 %) |
| Worst part | -6.12 % (code 5, 85 C, 1.62 V, trim code 1) |
| Mean and sigma of the trimmed error, every code and temperature | -0.87 to -0.52 %, 2.45 to 2.46 % |
| Parts whose trim saturates | 9 at code 15 (untrimmed scale 1.307 to 1.332), none at code 0 |
| Least tuning headroom on the model | 225.2 mV (1.62 V, 85 C) |
| Corners of the sampled box | +8.71 to +9.23 % with low resistors and capacitors, either transistor corner, at 0 C (trim saturated at 15); within 4.24 % at the other six |

The shares hold for the uniform law of the three positions only. Where all 600 parts lie within a limit, the share is at least 99.5 % at 95 % confidence. The box corners lie beyond every sample. Their fast, low-RC cold corner reads +9.00 % at 1.98 V against 8.37 % for the transistors at ff_cold, and their slow, high-RC hot corner -4.19 % at 1.62 V against -5.29 % for the transistors at ss_hot. The model itself stays within 0.68 % of the transistors at the five corners, and its parameters are interpolated without cross terms between the transistor and the resistor and capacitor axes, which accounts for the rest.

![Trimmed error over process spread](trim_spread.png)

The plot is drawn by `tools/spread.py` in the same run.

## Records outside CI

The crossings of the ranges that the five corners leave out (`make crossings`, `doc/crossings.md`, commit a74a6da) run the trim, stability and supply benches at seven corners: ss at 1.98 V and 0 C, ff at 1.62 V and 85 C, ff and tt transistors with high resistors and capacitors at 85 C, and ss transistors with low resistors and capacitors at 0 C, at both supply ends where it matters. Every binding row is met there. The worst figures are f3db_trimmed 8.62 % (ss, low RC, 0 C, 1.98 V), tune_headroom 268.5 mV (tt, high RC, 85 C, 1.62 V), pm_diff 50.9 deg (ff, 85 C, 1.62 V), pm_cmfb 48.5 deg and pm_tune 49.3 deg (ss, low RC, 0 C) and 11.65 mA of supply current. The stretch row misses there at 8.15 and 8.62 %.

IM3 grows as the tones near the cutoff, after every section. `make im3-tones` (`doc/im3_tones.md`, runs of commits 823df59 and ba93091, whose circuits are those of 602f207) repeats the im3 bench at codes 5 and 10 with the first tone at 0.2, 0.3 and 0.4 of the cutoff and the second 10 % above it, at tt and ff_cold. The pair at 0.2 of code 10 is the bench's own and reads as in CI (-51.0 dBc at tt, -47.7 dBc at ff_cold). The specification holds that pair only. At 0.3 of the cutoff the output reads -45.6 and -46.1 dBc at tt and -43.0 and -42.8 dBc at ff_cold (codes 5 and 10), and at 0.4 between -41.7 and -37.9 dBc. Interpolated linearly between the pairs, the output passes -45 dBc with the first tone at about 0.26 of the cutoff at ff_cold and at about 0.31 to 0.33 at tt. ss_cold, ss_hot and ff_hot were not run.

![IM3 against tone position](im3_tones.png)

The untrimmed offset over 200 mismatch samples (`make offset-200`, `doc/offset_200.md`, circuits of commit 278456f, typical corner, code 10) reads at worst -9.21 mV with a sigma of 2.92 mV, against 30 mV. The later circuit changes touched capacitors only and were not run again.

## Layout

biquad_q193 is drawn by `layout/biquad_q193.py` (`make layout`, 400.8 x 507.3 um). Its six triode resistors sit in p-well pockets of one deep n-well, each pocket tied to its resistor's midpoint, with each p and n pair placed about a common centroid. The amplifier's input pair, loads and CMFB pair are interdigitated with dummies. C1, C2p and C2n are arrays of one 11.92 um MIM unit, with C2p and C2n common-centroid. `signoff/biquad_q193.toml` holds its DRC (both of the kit's decks), LVS and extraction, and one row on the section alone. The other blocks are schematics with estimated wire loads.

| Block | Area | Source |
| --- | --- | --- |
| biquad_q193 | 203,330 um2 (0.203 mm2) | biquad_q193.area_um2 from `signoff run signoff/biquad_q193.toml` on commit 823df59, SIGNOFF PASS |

The other blocks are not drawn yet, so they have no area figure.

![biquad_q193 layout](biquad_q193_layout.png)
