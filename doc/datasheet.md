# tatrim datasheet

tatrim is a fully differential sixth-order Butterworth low-pass channel filter for the analog baseband of a multistandard satellite and WLAN receiver, delivered as a hard macro on SKY130 at 1.8 V. Three balanced active MOSFET-C Rauch biquads are cascaded in falling Q, with triode nfet_01v8_lvt units in place of the resistors. A constant-resistance tuning loop sets the common gate voltage of every unit, five thermometer channel pins select a cutoff of 5 to 10 MHz in 1 MHz steps, and a 4-bit trim, set once in production at 27 C, corrects the spread of the resistor and capacitor product. A self-trim can set the trim code on the part itself: an on-chip tone, a phase detector and a small synthesised controller search the code at the part's own temperature and supply, without a tester. The controller is the macro's only synthesised logic. The channel and trim inputs drive transmission gates and inverters inside the blocks that they switch.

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
| biquad_q193 | First section, drawn and extracted. fd_amp (two-stage Miller, lvt pmos input pair, resistive CM sense, CMFB on the first stage), six triode resistors of ten units, C1 of 97 and C2 of 6 MIM units of 11.79 um |
| biquad_q071 | Second section, drawn and extracted. fd_amp_lite (fd_amp with a lighter first stage), six triode resistors of ten units, C1 of 31 and C2 of 14 MIM units of 12.785 um |
| biquad_q052 | Third section, drawn and extracted. fd_amp_lite, six triode resistors of ten units, C1 of 25 and C2 of 21 MIM units of 12.23 um |
| triode_res | Ten parallel units of two lvt cells (W/L 1.4/0.75) in series, units 6 to 10 switched by channel, body on the resistor's midpoint in a deep n-well pocket |
| tuning_loop | Ten-unit replica held about vcm by a servo, 16-tap res_high_po chain, transmission-gate tree for trim[3:0], temperature share (vertical pnp, seven nmos followers onto R_x, 16:1 mirror into the tap), loop amplifier, servo with a Miller capacitor and zero resistor, 16 pF reservoir on vtune; drawn and extracted |
| bias | nmos diode on iref and its mirrors to the amplifiers and the loop; drawn and extracted |
| selftrim, cal_interface, tone_source, phase_detector | The self-trim (section Self-trim). RTL and transistors, not yet drawn |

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

Every figure in this datasheet assumes a reference current that is constant over temperature. The replica and the tap's bench copy follow iref, but the tap's temperature share does not, so the held cutoff moves with iref by about a sixth of its change. With the trim set at 27 C at code 7 and iref then held 1 % high, the cutoff rose by 0.15 to 0.17 % at codes 5 to 10 (`signoff sim signoff/tatrim.toml trim --corner tt --at iref=1.01e-5` on commit 1a104da, against the trim bench at tt of the CI run of that commit's circuits, 4a5df0b; the later change of fd_amp_lite's CMFB zero moved the trim bench's cutoff errors at tt by less than 0.01 %). An iref that drifts by 1000 ppm/K therefore moves the cutoff by about +165 ppm/K, which is +1.0 % at 85 C and -0.4 % at 0 C against 27 C.

## Performance

The self-trim and supply network sections name the CI run of commit 49455b3, in which every configuration ended in SIGNOFF PASS with every row below within 0.3 deg, 0.02 percentage points and 0.05 mA of the figures given here. The table below was not rewritten from that run and still gives the figures of `bash .ci/run` on a clean clone of commit 221f588, where every configuration ended in SIGNOFF PASS in 14 min 00 s on 8 cores; the README's table gives every row at every corner from the run of 49455b3 with each moved figure. The macro benches simulate all five drawn blocks from their extractions (capacitance only, with their parallel fingers merged into one instance each) under the top-level schematic, which carries the pocket-junction estimates and the route loads read from the assembly's extraction. signoff labels these rows as schematic figures because triode_res, gate_switch, fd_amp and fd_amp_lite stay listed as schematics for the benches' standalone block runs, so their source is written as extracted + schematic. The assembly's own row runs on the whole macro's extraction. The model figures compare the Verilog-A model with the same macro as the benches. Each trimmed figure is taken at the code that the trim procedure sets on the transistors at 27 C for the corner's process and supply.

| Row | Limit | Worst | Where | Source |
| --- | --- | --- | --- | --- |
| f3db_trimmed: f-3dB error after trim, codes 5 to 10 | at most 10 % | 2.96 % | ff_cold (trim code 15, saturated) | extracted + schematic |
| tune_headroom: vtune from the nearer rail after trim | at least 200 mV | 210.0 mV | ss_hot | extracted + schematic |
| atten_2fc: attenuation at twice the cutoff, codes 5 and 10 | at least 30 dB | 35.7 dB | ff_cold | extracted + schematic |
| im3: two-tone IM3 at code 10, 2.0 and 2.2 MHz, 150 mV peak differential each | at most -45 dBc | -46.5 dBc | ff_cold | extracted + schematic |
| noise: input-referred, 10 kHz to 10 MHz, code 10 | at most 200 uVrms | 139.7 uVrms | ff_hot | extracted + schematic, .noise |
| pm_diff: each amplifier's differential loop | at least 50 deg | 53.4 deg | ff_hot (biquad_q052) | extracted + schematic |
| pm_cmfb: each amplifier's CMFB loop | at least 45 deg | 54.7 deg | ss_cold (biquad_q052) | extracted + schematic |
| pm_tune: tuning loop and replica servo | at least 45 deg | 51.9 deg | ff_cold (tuning loop) | extracted + schematic |
| offset: differential output offset, untrimmed, 20 mismatch samples | within 30 mV | 3.98 mV (sigma 2.40 mV) | tt | extracted + schematic |
| supply_current: idle | at most 15 mA | 11.12 mA | tt | extracted + schematic |
| power: idle supply current times the 1.8 V supply | none | 20.02 mW | tt | extracted + schematic, from supply_current above |
| function_gain_tt: 5 MHz tone after a switch from code 5 to 10 | -1 to 1 dB | -0.22 dB | tt | extracted + schematic |
| function_reject_tt: 20 MHz tone below the 5 MHz tone | at least 30 dB | 38.2 dB | tt | extracted + schematic |
| function_gain | -1 to 1 dB | -0.26 dB | ff_cold | extracted + schematic |
| function_reject | at least 30 dB | 35.5 dB | ff_cold | extracted + schematic |
| startup: supply ramp end to vtune and every output common mode settled | at most 10 us | 4.77 us | ss_cold | extracted + schematic |
| model_agreement: model against transistors, codes 5 to 10 | at most 5 % | 0.35 % | tt | model against extracted + schematic |
| p1db (stretch): input 1 dB compression, code 10 | at least 600 mV | 1005 mV | ff_hot | extracted + schematic |
| f3db_trimmed_tight (stretch) | at most 6 % | 2.96 % | ff_cold | extracted + schematic |
| restart (own row): settling from every output at 1.55 V, codes 5 and 7 | at most 10 us | 6.47 us | ff_hot | extracted + schematic |
| f3db_trimmed_mismatch (own row): trimmed error on 4 mismatch samples each | at most 10 % | 3.83 % | ff_cold | extracted + schematic |
| model_agreement_corners (own stretch row) | at most 5 % | 0.79 % | ss_hot | model against extracted + schematic |
| section_gain of each section alone (its own configuration) | -0.6 to 0.2 dB | -0.45 dB (biquad_q193), -0.39 dB (biquad_q071), -0.38 dB (biquad_q052) | ff_cold | extracted |
| replica_ratio: settled replica drop at codes 0 and 15 against code 6 (signoff/tuning_loop.toml) | at most 0.5 % | 0.34 % | tt | extracted |
| copy_ratio: amplifier copies against twice the loop copy, drains at 1.0 V (signoff/bias.toml) | at most 0.5 % | 7e-9 % | tt | extracted |
| f3db_trimmed on the whole macro's extraction (signoff/macro.toml) | at most 10 % | 1.46 % | tt | extracted |

Every binding row and every stretch row is met. signoff/pending still lists the self-trim's layout and OpenROAD flow, the power-down, the CI time and cal_err at ff_cold, so the assembly and its LEF hold the filter alone, without the four self-trim blocks and their ten pins. The worst trimmed error sits at the fast corners, where the trim saturates at code 15 with the cutoff 2.8 % high at 27 C, and at ss_hot, where the held cutoff drifts by -2.01 % from its value at 27 C.

| Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| f3db_trimmed (%) | 1.47 | 0.24 | 2.56 | 2.96 | 2.94 |
| trim code | 7 | 0 | 0 | 15 | 15 |
| drift from 27 C, worst code (%) | 0 | +0.31 | -2.01 | -0.07 | -0.09 |
| temperature share at the corner's temperature (uA) | 0.432 | 0.403 | 0.313 | 0.548 | 0.419 |
| tune_headroom (mV) | 519.5 | 282.8 | 210.0 | 768.3 | 729.1 |
| atten_2fc (dB) | 37.7 | 37.0 | 38.3 | 35.7 | 35.8 |
| im3 (dBc) | -50.9 | -48.7 | -56.6 | -46.5 | -51.0 |
| noise (uVrms) | 122.5 | 108.7 | 129.9 | 118.9 | 139.7 |
| pm_diff (deg) | 56.6 | 56.6 | 58.9 | 53.8 | 53.4 |
| pm_cmfb (deg) | 56.9 | 54.7 | 57.5 | 55.8 | 58.7 |
| pm_tune (deg) | 54.3 | 53.4 | 58.3 | 51.9 | 56.8 |
| replica servo alone (deg) | 66.9 | 73.8 | 67.9 | 63.3 | 59.1 |
| function_gain (dB) | -0.22 | -0.25 | -0.16 | -0.26 | -0.22 |
| function_reject (dB) | 38.2 | 37.8 | 39.4 | 35.5 | 36.3 |
| startup (us) | 3.86 | 4.77 | 4.46 | 4.03 | 3.49 |
| restart (us) | 5.18 | 5.75 | 6.14 | 4.73 | 6.47 |
| p1db (mV) | 1101 | 1129 | 1107 | 1083 | 1005 |
| model against transistors (%) | 0.35 | 0.60 | 0.79 | 0.25 | 0.51 |

The linearity, noise, stability, start-up and switching figures come from the transistors only. The model is linear, noiseless and static, and serves the cutoff and the trim.

![Trimmed response at tt](response_tt.png)

![Input-referred noise density at tt](noise_tt.png)

![Two-tone output spectrum at tt](spectrum_tt.png)

The three plots are drawn by `make plots RUN=...` (tools/plot_response.py, tools/plot_noise.py and tools/plot_spectrum.py) from the trim, noise and im3 bench folders at tt of the CI run above. The spectrum shows the third-order products near 6.2 and 6.4 MHz (2f1 + f2 and f1 + 2f2) above the IM3 products at 1.8 and 2.4 MHz, since they fall inside the 10 MHz band.

### Planted faults

| Fault | Slip | Row that fails |
| --- | --- | --- |
| tests/faults/loop_load_mirror.patch | One device of the loop amplifier's load mirror twice as wide | f3db_trimmed at all five corners (23.0 to 237.7 %) |
| tests/faults/channel_pin.patch | Unit 7's switch on ch0 in biquad_q071 and in biquad_q052 | model_agreement at tt (7.70 %) |
| tests/faults/selftrim_abort_shadow.patch | The controller's abort no longer restores the register from its shadow | logic_failures (10 failures) |
| tests/faults/c2_wrong_output.patch (signoff/biquad_q193.toml) | C2p strapped to its own side's output in the layout | LVS of biquad_q193 |
| tests/faults/chain_segment_short.patch (signoff/tuning_loop.toml) | The chain's step from tap 9 to tap 10 drawn 9 um long instead of 18.25 um, which LVS cannot see | replica_ratio at tt (1.40 %) |

Each fault is planted by signoff in a copy of the project, and each was caught in the CI run above. Both circuit faults rebuild every block's layout and extraction in their copy (`build = "make extracted PYTHON_EXE=python3"`), so the faulted sections and the faulted loop are simulated as drawn from the faulted schematics.

## Trim procedure

The procedure in `tatrim/trim.py` measures f-3dB at channel codes 5, 8 and 10 with the nominal trim code 7 at 27 C. It fits one common scale factor s to the three ratios of measured to target cutoff and picks the code k whose tap R(k) = R0 (0.75 + 0.03 k) lies nearest to R(7) s, clamped to 0 to 15. It reports the predicted residual and whether the code saturated. It refuses fewer than three measurements, a value that is not a positive finite number, a code outside 5 to 10 and a ratio spread above 10 %. Every bench that judges a trimmed figure runs this procedure on the transistors first, and the trim over spread below runs the same code on the model.

The tap carries a share of its current, V_x / R_x from the kit's vertical pnp, that falls with temperature and cancels the tap chain's +514 ppm/K, so the held cutoff moves little from its value at 27 C. The share also narrows the resistor spread that the window must cover. The window of 15 steps of 0.03 R0 spans 0.78 to 1.25 times the nominal tap R(7). Its low end is where ss at 27 C trims (code 0, 0.53 % slow), and its high end leaves ff at 27 C 2.8 % fast at code 15, saturated, because taking the rest would cost IM3 at ff_cold. Drawing the sections slowed the macro by about 2 %, and the capacitor scale was lowered by 0.9786 to centre the window again (`design/sections.py`). The largest trimmed errors are at ff_cold and ff_hot, from the saturated window, and at ss_hot, where the cutoff drifts by -2.01 % from 27 to 85 C, most of it from the loop amplifier's offset.

## Self-trim

The self-trim trims the macro without a tester, at power-up or on demand, at the part's own temperature and supply. It injects a square tone of cal_clk / 4 as a current into inp and inn in antiphase, so that the source's own impedance takes part exactly as in use, and decides the sign of the filter's phase at the tone against a target for each trial code. A successive approximation from the MSB sets the trim code in four decisions, and a result of 0 or 15 takes a fifth decision at that code with its threshold moved outward by the self-trim budget of 4.1 %. The result is held in a register that the tuning loop takes while trim_src is high.

| Block | Contents |
| --- | --- |
| selftrim | Synthesisable SystemVerilog (`rtl/selftrim.sv`): cal_en and comparator synchronisers, divider by four, sequencer, successive approximation with the fifth decision, the target table, a shadow register. Simulated through d_cosim with Icarus (`circuits/selftrim.sp`) |
| cal_interface | Transistors: en = cal_en AND busy and its complement, matched drivers of the tone switches and the detector's LO gates, transmission-gate selection of the tree's code |
| tone_source | A fixed 0.72 mA pmos source on each input behind a pin switch and one 1.44 mA nmos sink steered to either input, so that each pin sees +0.72 mA or -0.72 mA. With en low the sources are off and the pins disconnected |
| phase_detector | Degenerated lvt pmos Gm with cascodes and a lead capacitor, four commutating transmission gates, two virtual-ground integrators with 1 pF MIM capacitors and their reset, a StrongARM comparator that reads the integrated charge, and a NOR latch |

The detector integrates N whole tone periods, m of them demodulated on the quadrature LO (tone delayed by one cal_clk period, or by three for thresholds above -270 deg) and the rest on the in-phase LO, interleaved evenly. The integral crosses zero where the filter's phase at the tone equals -270 - atan(m / (N - m)) deg, or -270 + atan(m / (N - m)) deg on the inverted quadrature LO, whatever the tone's amplitude and the detector's gain. Each channel code and trial code has its own pair (m, N), N from 28 to 36, in `rtl/selftrim_targets.svh`, written by `tools/target_table.py` from the trim bench's AC tables at the five corners on commit 254dcd9. The wanted phase is the middle over the corners of the phase at each code's own f-3dB (-280.9 to -294.5 deg at codes 5 to 10), moved so that the code 5 to 10 shape is centred, plus half of the trial code's own step, so that the search ends on the nearest code. The worst trial entry rounds by 0.45 deg (0.12 % of cutoff). At channel code 7 the fifth decision at code 15 lies in the gap about -270 deg that no pair with N of 28 to 36 reaches, so its threshold sits 0.22 % inward and cal_err rises on parts 3.9 % fast there instead of 4.1 %.

### Running a self-trim

1. Hold the source at rest (connected, no signal) and the channel pins at the code to be trimmed, normally code 10.
2. Run cal_clk at four times that code's cutoff, 40 MHz at code 10, and release rst_n.
3. Raise cal_en, and trim_src with it if the loop is to take the result. While the search runs the loop takes the trial code whatever trim_src says.
4. Wait for cal_done. At code 10 it rises within 40 us (selftrim_time). The integrator should give up after a time-out of its own, for example 50 us at code 10, since a stopped cal_clk stalls the search with busy high. Lowering cal_en then aborts the search and restores the register.
5. Read cal_err. It rises at once, with the register unchanged, when the channel code is not thermometer, and after a search that saturated at code 0 or 15 beyond the budget.

cal_en may stay high after cal_done: the tone's pins stay disconnected and the detector off, since both follow cal_en AND busy. With cal_en low and trim_src low no analog node depends on the controller, and every row of the specification holds with the self-trim idle.

A code trimmed at one temperature drifts as the production trim's does from 27 C. The trim bench reads that drift at each corner's temperature (+0.32 % at ss_cold, -2.02 % at ss_hot, -0.07 and -0.10 % at ff), so a code found at power-up and held from 0 to 85 C moves the cutoff by about 2.3 % at ss.

### Results

The selftrim bench (`benches/selftrim.py`) runs one calibration a corner on the whole macro, every drawn block extracted and the controller's RTL in Icarus through d_cosim, at code 10 with cal_clk a 40 MHz sine through 50 ohm, rst_n released at 0.1 us and cal_en rising at 0.5 us from the settled macro. The source stays at rest. It then runs AC at the code reached at codes 5 to 10 at the corner's temperature. Figures from the CI run of 49455b3:

| Corner | Production code | Code reached | cal_err | cal_en to cal_done | Worst f-3dB error, codes 5 to 10 | Output tone | Offset after cal_done | Supply current searching |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 7 | 7 | 0 | 17.98 us | 1.47 % | 59.5 mV | 0.02 mV | 12.78 mA |
| ss_cold | 0 | 0 | 0 | 22.58 us | 0.24 % | 59.5 mV | 0.04 mV | 12.11 mA |
| ss_hot | 0 | 0 | 0 | 22.58 us | 2.57 % | 55.0 mV | -0.005 mV | 12.41 mA |
| ff_cold | 15 | 15 | 1 | 21.98 us | 2.95 % | 69.7 mV | 0.05 mV | 13.24 mA |
| ff_hot | 15 | 15 | 0 | 21.98 us | 2.94 % | 70.2 mV | 0.06 mV | 13.39 mA |

The self-trim reached the production trim's code at every corner, so the self-trim rows read as f3db_trimmed does (selftrim_f3db at most 10 %, met; the stretch row selftrim_f3db_tight, 5 %, met). The input common mode moved by at most 0.43 mV while the tone ran.

- The detector alone (detector_phase) decides within 0.36 deg of its target for (m, N) = (9, 32) on every one of 20 fixed-seed mismatch samples at tt, against 0.5 deg, and within 0.30 deg without mismatch at the five corners. It draws 181 uA at tt while calibrating.
- The controller's Icarus testbench (`rtl/selftrim_tb.sv`, logic rows) covers every crossing position from below code 0 to above code 15 at every channel code, both ends saturated and nearly saturated, a channel code that is not thermometer, cal_en falling in every phase of the search, trim_src low during a search, cal_clk stopped and restarted, and a reset in mid-search. It reports 0 failures and 0 unknown outputs, and 10 failures with the planted abort slip.
- The interface puts every output on its rail in every selection case, also with the controller's outputs at half the supply (interface_bits 0), and keeps the tone and LO drivers within 14.9 ps at worst (ss_cold) of each other.
- cal_err rose at ff_cold on a part 2.95 % fast at code 15, within the budget. Its cause is not found (`doc/notes/selftrim-err-ff-cold.md`), and it stands in signoff/pending.

On the Verilog-A model over process spread (`make spread`, `doc/trim_spread.md`, commit 8ab68cb) every one of 600 parts self-trims to within 5 % at every code, at 0, 27 and 85 C, worst 4.34 %. The model's phase at code 10 leads the transistors' by about 4.2 deg, since the model is fitted to f-3dB and not to phase, so on the model the self-trim lands about 1.2 % lower than on the transistors. One corner of the sampled box (1.98 V, every axis at -1, trimmed at 0 C) raised cal_err there at 3.65 %.

## Behavioural model

The model is Verilog-A under `model/`, compiled by OpenVAF (`make osdi`) and loaded into ngspice as OSDI. `model/tatrim_model.sp` ties it to the macro's pins.

- `rauch_section` holds one section's nodal equations. Each of its six resistors is a conductance n g(vg - vch), with n = 5 plus the channel pins high, vch the middle of the resistor's two ends, and g = beta x / (1 + theta x), x = knee ln(1 + exp((vg - vch - vt0) / knee)). Each resistor also carries the gate capacitance of its on units as a uniform RC line (cg/2 at each end, -cg/6 across). C1 sits between the x nodes, C2 from each amplifier input to the opposite output, and grounded loads at the input, x, amplifier-input and output nodes. The amplifier is a single pole a0 / (1 + s / 2 pi fp) behind rout on each side, about vcm plus its output common-mode offset.
- `tuning_loop` holds vtune where the replica's conductance equals the tap's, ln(10 g(vtune - vcm) (1 + d(k)) R(k)) = 0, with R(k) = (rtap0 + rtap_step k) / (1 - share) and d(k) the filter unit against the replica, a parabola in the trim code k. share is the temperature share's part of the tap current: the tap carries the bench copy of iref plus the share, so its voltage is that of the copy alone over 1 - share.

The model bench (`benches/model.py`, signoff bench `model`) fits every parameter at the corner from block runs through the kit's models, with every drawn block extracted:

| Block run | Parameters |
| --- | --- |
| Gate sweep of one ten-unit resistor, 2 mV across it at vcm, and its gate admittance at 1.3 V | beta, vt0, theta, knee (fitted from 0.6 to 1.2 V above vcm), cg |
| Settled tuning loop at trim codes 0, 5, 10 and 15, with the share's current read beside the tap's | rtap0, rtap_step, share, d(k) |
| Each amplifier in open loop, unloaded and into its section's resistors at code 10 | a0, fp, rout (from the gains at 1 kHz and 10 MHz), output common mode, input capacitance |
| Each section's capacitance matrix with the supply up and every device off, less a bare amplifier | C1, C2 and the grounded loads |

The fit code is `tatrim/fit.py`, whose tests recover a known conductance law, a single-pole amplifier, a loop and a capacitance matrix and refuse missing or garbled results. The bench then runs the production trim on the transistors at 27 C, runs the model and the transistors at codes 5 to 10 at that trim code, and prints the worst f-3dB difference. It also runs the trim on the model and prints the model's own trim code.

| Corner | Trim code, transistors and model | Model against transistors, codes 5 to 10 |
| --- | --- | --- |
| tt | 7, 7 | -0.09 to +0.35 % |
| ss_cold | 0, 0 | +0.15 to +0.60 % |
| ss_hot | 0, 0 | +0.32 to +0.79 % |
| ff_cold | 15, 15 | -0.19 to +0.25 % |
| ff_hot | 15, 15 | -0.51 to +0.02 % |

Untrimmed at 27 C, with the nominal trim code, the model stays within -0.23 to +0.37 % of the transistors at codes 5, 8 and 10 at every corner.

The planted fault `tests/faults/channel_pin.patch` wires a channel switch to the wrong pin in two drawn sections, whose layouts are redrawn from the faulted schematics. The block runs tie every gate together and cannot see it, and model_agreement fails at tt (7.69 % in the CI run above).

## Trim over process spread

`make spread` fits the model at five corners of the kit (ss, tt and ff transistors with typical resistors and capacitors, and low and high resistors and capacitors with typical transistors), each at 1.62, 1.8 and 1.98 V and at 0, 27 and 85 C. It then draws 200 parts at each supply, each with a transistor, a resistor-sheet and a MIM position uniform between the kit's corners (seed 1), interpolates the model's parameters for each part, trims the part at 27 C with `tatrim/trim.py` on the model, and holds it at 0, 27 and 85 C. Each part also runs the self-trim's search on the model at 0, 27 and 85 C (section Self-trim). The record is `doc/trim_spread.md`, made on commit 8ab68cb, every block of the filter drawn as on 221f588, and its production-trim figures are those of 221f588's record.

| Figure | Value |
| --- | --- |
| Parts within 10 % at every code and temperature | 600 of 600 |
| Parts within 6 % | 600 of 600 |
| Worst part | -3.49 % (code 5, 85 C, 1.62 V, trim code 4) |
| Mean and sigma of the trimmed error, every code and temperature | -0.75 to -0.09 %, 1.01 to 1.02 % |
| Parts whose trim saturates | none (untrimmed scale 0.800 to 1.249) |
| Least tuning headroom on the model | 211.7 mV (1.62 V, 85 C, trim code 1) |
| Parts within 5 % after a self-trim at 0, 27 and 85 C | 600 of 600 (worst 4.34 %, model) |
| Corners of the sampled box | +2.80 to +3.65 % with low resistors and capacitors, either transistor corner (trim saturated at 15); within 2.23 % at the other six |

The shares hold for the uniform law of the three positions only. Where all 600 parts lie within a limit, the share is at least 99.5 % at 95 % confidence. The box corners lie beyond every sample. Their fast, low-RC corner reads +3.65 % at 1.98 V and 0 C against 2.96 % for the transistors at ff_cold in the CI run above, and their slow, high-RC corner -1.37 % at 1.62 V and 85 C against -2.56 % for the transistors at ss_hot, whose resistors and capacitors are typical. The model itself stays within 0.79 % of the transistors at the five corners, and its parameters are interpolated without cross terms between the transistor and the resistor and capacitor axes, which accounts for the rest.

![Trimmed error over process spread](trim_spread.png)

The plot is drawn by `tools/spread.py` in the same run.

## Records outside CI

The crossings of the ranges that the five corners leave out (`make crossings`, `doc/crossings.md`, commit 221f588, every block drawn) run the trim, stability and supply benches at seven corners: ss at 1.98 V and 0 C, ff at 1.62 V and 85 C, ff and tt transistors with high resistors and capacitors at 85 C, and ss transistors with low resistors and capacitors at 0 C, at both supply ends where it matters. Every binding row is met there, and f3db_trimmed stays within 6 % at every crossing. The worst figures are f3db_trimmed 2.57 % (ff, 1.62 V, 85 C), tune_headroom 252.8 mV (tt, high RC, 85 C, 1.62 V), pm_diff 53.3 deg (ss, low RC, 0 C, 1.98 V), pm_cmfb 45.3 deg (ss, low RC, 0 C, 1.62 V), pm_tune 47.8 deg (ss, high RC, 0 C, 1.98 V, the tune loop at code 5 and trim code 15, the servo 74.6 deg) and 11.67 mA of supply current. The pm_cmfb figure is the one that the crossings first missed with the sections drawn (29.1 deg, `doc/notes/pm-cmfb-lite-crossing.md`) and that the CMFB zero resistor of fd_amp_lite now holds; it has 0.3 deg of margin. With the loop drawn the tune loop's worst crossing moved from 49.5 to 47.8 deg. The function bench is not among the crossings' benches; run once at the low-RC, 1.62 V crossing on the earlier circuits, it could not measure the start-up, since biquad_q193's common mode was still 11 mV from vcm at the channel switch at 6 us. It was not run there again.

IM3 grows as the tones near the cutoff, after every section. `make im3-tones` (`doc/im3_tones.md`, commit 83a1fb8, every block drawn and extracted, the tuning loop included; the ff_cold run's tree held only the tt record's own output as an uncommitted change) repeats the im3 bench at codes 5 and 10 with the first tone at 0.2, 0.3 and 0.4 of the cutoff and the second 10 % above it, at tt and ff_cold. The pair at 0.2 of code 10 is the bench's own and the only one the specification holds; the record reads it at -50.9 dBc at tt and -46.5 dBc at ff_cold, as the CI run does. The other pairs are in the record. ss_cold, ss_hot and ff_hot were not run.

![IM3 against tone position](im3_tones.png)

The untrimmed offset over 200 mismatch samples (`make offset-200`, `doc/offset_200.md`, commit 221f588, typical corner, code 10) reads at worst -8.20 mV with a mean of -0.21 mV and a sigma of 2.77 mV, against 30 mV.

## Layout

Every block is drawn by a short klayout.db script (`make layout`) that takes every device's W, L, finger count and nets from the block's schematic, and all share one module of drawing primitives, `layout/drawing.py`. `layout/biquad_q193.py` draws biquad_q193, `layout/lite_section.py` draws biquad_q071 and biquad_q052, `layout/tuning_loop.py` the loop and `layout/bias.py` the bias.

- Sections: the six triode resistors sit in p-well pockets of one deep n-well, each pocket tied to its resistor's midpoint, with each p and n pair placed about a common centroid. The amplifier's input pair, loads and CMFB pair are interdigitated with dummies. C1, C2p and C2n are arrays of one MIM unit, C1 split with the plates of one half swapped and C2p and C2n common-centroid; in biquad_q071 and biquad_q052 the units form interleaved grids partly over the device rows, whose wiring stays on met1 and met2.
- Tuning loop: the replica is the filter's triode_res cell in a p-well pocket of its own with its body on replica_mid, which is a port so that its junction estimate sits in the top-level schematic. The 30 replica units and the 2 tap units are one array, tap units at the centre, with dummies at both ends. The tap chain is one run of 40 identical segments (25 below tap 0, one a step) with a dummy segment at each end and R_x, the gain resistor and the servo's zero resistor lying beside it, and the tap lines cross the segments' bodies to the selection tree. The loop amplifier's, the servo's and the share's pairs are interleaved with dummies, and the reservoir, Miller and bootstrap capacitors lie over the rows. The pnp is the kit's fixed cell.
- Bias: the seven copies and the diode in one row, each amplifier's pair of copies placed about the diode, with a dummy at each end.
- Assembly (`layout/tatrim.py`): the three sections in one row in signal order over the loop, the bias above biquad_q071. Every top-level net runs on met5 from its leaf pin to its own line of a met4 spine between biquad_q193 and biquad_q071. Each differential pair runs at equal length and width (inp/inn 733.9 um, a1 462.7 um, a2 503.4 um, outp/outn 672.5 um), vtune runs between vss shields, and all 18 pins are met4 pins on the top edge. `make route-loads` (`tools/route_loads.py`) writes each route's capacitance, the net's in the assembly's extraction less the leaves' own, into circuits/tatrim.sp as the estimates that the corner benches see. They run from 35 fF (iref) to 592 fF (vtune), and the output pair differs by 19 fF, from what its met5 runs cross in the leaves.
- Supplies: vdd and vss run on wide met5 over the leaves, vdd down the left edge (40 um) and vss down the right edge (30 um), each with a plane beside the trunks that it feeds and 5 um fingers every 24 um along every long trunk, each finger ending in a pad with a via3 array and a via4 column. Each rail has a pin at the top of its own edge strap and one over the opposite side's plane, so the rails never cross on met5, and the spine's 2.6 um lines remain as a parallel path with two via3 cuts at every drop. The first assembly fed every leaf from those lines alone and read 7 to 22 ohm from a pin to a leaf, 67 mV of drop and 2.3 mA through a single via3 against 0.48 mA (`doc/notes/supply-network.md`).
- The assembly holds the drawn filter alone until the self-trim blocks are drawn. By that choice its LVS copy leaves out the four self-trim blocks and their ten pins and ties the loop's trim inputs to the trim pins.

`tools/supply_network.py` reads the assembled GDS, follows each rail from its pins through met3 to met5 and their cuts (a via3 over capm lands on a MIM plate and is left out), models each metal piece by its squares at the kit's sheet resistance and each cut at the kit's cut resistance, and draws each leaf's current evenly from ten taps along each of its trunks that the assembly's cuts land on. The supply_network bench of signoff/macro.toml reads each leaf's current at the corner from a transient of the macro with a 0 V source in each leaf's supplies, and its two rows hold the worst drop at tt to 10 mV and every cut and strap under the average current limits of the kit's technology LEF (at 90 C) at every corner. Figures from the CI run of 49455b3:

| Corner | Worst drop, either rail | Worst cut or strap against its limit | Source |
| --- | --- | --- | --- |
| tt | 6.48 mV (vss at biquad_q052) | 69.3 % (a via3 of the spine's drops) | signoff/macro.toml in the CI run above |
| ss_hot | 6.31 mV | 67.4 % | `signoff sim signoff/macro.toml supply_network --corner ss_hot` on 9039e4c; the CI run judges the drop at tt alone and printed 67.4 % |
| ff_cold | 6.69 mV | 71.5 % | the same at ff_cold; the CI run printed 71.5 % |

At tt each leaf sees 0.38 to 1.06 ohm from the pins (biquad_q193 0.60 ohm on vdd, 0.38 ohm on vss, at 4.85 mA).

The leaves' own distribution inside their trunks is not part of these figures.

Each block's configuration holds its DRC (both of the kit's decks), LVS, a capacitance-only extraction and one row on that block alone. signoff/macro.toml holds DRC and LVS of the whole macro, whose LVS reads a copy of circuits/tatrim.sp without the estimates (`tools/lvs_schematic.py`, held to the original by `tests/test_lvs_schematic.py`), the LEF view (`layout/lef.py`, CLASS BLOCK, pins on met4, every other metal under an obstruction), the area goal and the trim bench on the whole extraction with the pocket estimates added back (`tools/bench_netlist.py`). `make macro` writes the GDS and the LEF, the two views handed to an integrator. Neither is committed.

| Block | Size | Area | Devices matched by LVS | Source |
| --- | --- | --- | --- | --- |
| biquad_q193 | 399.2 x 505.4 um | 201,761 um2 (0.202 mm2) | 371 | biquad_q193.area_um2 from signoff/biquad_q193.toml in the CI run above, SIGNOFF PASS |
| biquad_q071 | 219.5 x 366.7 um | 80,473 um2 (0.080 mm2) | 330 | biquad_q071.area_um2 from signoff/biquad_q071.toml in the CI run above, SIGNOFF PASS |
| biquad_q052 | 219.5 x 379.5 um | 83,290 um2 (0.083 mm2) | 338 | biquad_q052.area_um2 from signoff/biquad_q052.toml in the CI run above, SIGNOFF PASS |
| tuning_loop | 841.7 x 138.2 um | 116,334 um2 (0.116 mm2) | 245 | tuning_loop.area_um2 from signoff/tuning_loop.toml in the CI run above, SIGNOFF PASS |
| bias | 42.0 x 15.0 um | 628 um2 | 8 | bias.area_um2 from signoff/bias.toml in the CI run above, SIGNOFF PASS |
| tatrim, assembled | 913.9 x 655.6 um | 599,123 um2 (0.599 mm2, budget 0.6 mm2) | 1292 | tatrim.area_um2 from signoff/macro.toml in the CI run above, SIGNOFF PASS |

![tatrim layout](tatrim_layout.png)

![tuning_loop layout](tuning_loop_layout.png)

![biquad_q193 layout](biquad_q193_layout.png) ![biquad_q071 layout](biquad_q071_layout.png) ![biquad_q052 layout](biquad_q052_layout.png)

The pictures are drawn by `layout/render.py` from the GDS that `make layout` and `make macro` write on commit 221f588, the GDS of the CI run above; the macro's picture adds the top-level met4 and met5 (`--routes`). The sections' pictures came out byte for byte the same as before.
