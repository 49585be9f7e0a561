# Phase detector: what sits ahead of the commutator

The detector's budget is 0.5 degree, and at 10 MHz that is 139 ps. Any delay or charge loss ahead of the commutator rotates the demodulated phase, while what happens after it only matters at the two ends of the integration. Every error below was read with the detector bench's deck, from two transients 1 degree either side of the target and the zero crossing of the charge on the integrating capacitors, (ip - sp) - (in - sn).

## Bare capacitors

We first meant to run the Gm's currents through the transmission gates into two MIM capacitors. The commutator's own nodes (dp, dn) then swing between the two integrator voltages at every LO edge, and the charge they carry leaks the integral by about 4 Cnode / C per tone period. In the ideal schedule of (9, 32) a leak of time constant tau moves the decision by about 54 / tau degrees, with tau in tone periods, so 8 fF against 4 pF costs about a degree. We never built it and went to virtual grounds instead.

## Summing nodes and dp, dn

- With one five-transistor amplifier a side at 10 uA and the Gm sinks behind an enable switch, the charge crossed zero 1.04 degree late at tt. The summing node moves by the commutated current over the amplifier's gm, and dp and dn carry that step across at each edge. Four times the amplifier current gave +0.32 degree. Removing the enable switch and the wire estimate from dp and dn (about 5 fF) then gave +0.05 degree.
- The same circuit read +0.82 degree at ss_cold. The commutator's nmos at 0.42 um sat at Vgs of about 1.04 V with the summing nodes at 0.58 V. Wider nmos (0.84 um) with a narrower pmos, vref lowered to 0.45 V and the sinks shrunk to w = 1 brought it to 0.00 degree.
- At w = 1, l = 2 the sinks needed 0.85 V on cmfb at ff_hot, which left them little margin above saturation with dp at 0.42 V. At l = 0.5 cmfb sits at 0.73 V and the ff_hot error moved from -1.26 to -1.06 degree. Their mismatch is chopped, so the short channel costs no accuracy.

The comparator has a second input pair on the summing nodes, so that it reads the charge on the capacitors and not the amplifiers' offsets or their input steps. The amplifiers' own 0.1 to 0.3 degree of input step no longer reaches the decision.

## Open: about 1 degree early at ff_hot

With everything above, the charge crosses zero about 1.06 degree early at ff_hot, 0.45 degree early at tt and 0.11 degree early at ss_cold. What we know:

- An ideal integrator (a VCVS of gain 10^4 in place of each amplifier) reads +0.29 degree at ff_hot, and ideal switches with the real amplifiers read -0.89 degree, so it sits in the amplifiers and not in the gates.
- Twice the amplifier current changed nothing (-1.16 degree). A 5 pF bypass on pbias changed nothing. Taking the comparator's second pair out changed nothing. Amplifier devices at l = 3 gave -0.88 degree.
- Period by period, the in-phase periods lose about 7 % of their charge against the ideal integrator and the quadrature periods about 1 %. The in-phase periods have their LO edges where the tone current is near its peak, so the loss follows the current at the edges. Each edge also carries a common-mode spike of about 8 uA for a few hundred ps into both summing nodes.

The next steps are a look at the amplifiers' transient response to those edge spikes (their output swing and slew at ff_hot), and a two-stage or folded amplifier with a lower summing-node impedance at high frequency.

## Open: mismatch

On the 20 fixed-seed samples at tt the decision spreads with a sigma of 1.22 degree (worst 3.24 degree, sample 12), against 0.48 degree nominal. At 74 mV per degree that is far more than the comparator's own offset, so most of it is mismatch that the commutator does not chop. On sample 12 the charge alone crosses zero about 2.3 degree early, and sinks at l = 2 in place of l = 0.5 moved that by only 0.2 degree, so the Gm's output conductance against the amplifiers' offset is not the main term. The commutator's gates and the integrator amplifiers are the next suspects.

## Attempt 2: cascoded Gm outputs

A second run of one mismatch sample draws exactly the same devices. Two operating points of sample 12 with different tone phases gave identical node voltages to seven digits, so every step of a bisection sees the same part.

With the mismatch switched off in every group but one (a large `mult` on the others removes their draw and keeps the draw order), sample 12's charge crossing moved as follows against -0.52 degree nominal:

| Mismatch only in | Charge crossing (deg) |
|---|---|
| integrator amplifiers | -2.44 |
| Gm sinks | -0.34 |
| Gm pair and tails | -0.58 |
| commutator, bias, CMFB, reset, capacitors | -0.49 to -0.53 |
| comparator and latch (bisection) | -0.80, against -0.48 |

So the commutator's gates are not the term. The two amplifiers' offsets put their difference on sp and sn, and dp and dn alternate between them. The Gm's output conductance turns that difference into a current that follows no LO edge and is never chopped. A 5 mV source in series with one amplifier's reference moved the crossing by 1.12 degree at tt (0.225 deg/mV, an output conductance of about 5 uS a side). The comparator's own offset added another 0.33 degree on sample 12.

We cascoded both ends of dp and dn:

- an lvt pmos cascode (w = 4, l = 0.5) on each Gm drain, its gate at about 70 mV from a pbias copy into 6 kohm, because a gate at vss leaves the cascode in triode with dp at 0.47 V and a higher gate puts the Gm pair into triode;
- the sinks at w = 4, l = 2 with an nmos cascode (w = 4, l = 1) at about 1.07 V from a diode (w = 1.4, l = 4). A w = 2, l = 4 diode put the sinks into triode (0.11 V on their drains) and the integrators saturated.

The sensitivity fell from 0.225 to 0.066 deg/mV. Every cascode also moved the nominal crossing later, from -0.52 to +0.72 degree at tt, which we take to be the pole at the Gm drain (its capacitance over the cascode's gm, about 0.13 ns or 0.5 degree).

Figures of attempt 2 with the detector bench, the nominal by `signoff sim signoff/phase_detector.toml detector_phase --corner CORNER --samples 0` and the spread by `signoff sim signoff/phase_detector.toml detector_phase --corner tt --samples 20`. The signed error is the decision less the target, so a positive figure is late.

| Corner | Attempt 1 (deg) | Attempt 2 (deg) |
|---|---|---|
| tt | -0.48 | +0.76 |
| ss_cold | -0.26 | +0.76 |
| ss_hot | -0.27 | +0.95 |
| ff_cold | -1.02 | +0.65 |
| ff_hot | -1.02 | +0.32 |
| 20 samples at tt, sigma | 1.22 | 0.42 |
| 20 samples at tt, worst error | 3.24 | 1.57 |

These runs had no wire estimate on the six new nets. With 2 to 5 fF on each, tt reads +0.73 degree. The integrators swing 0.28 to 0.65 V and the widest run of a search spans 0.72 V differential at ff_cold. The supply current is 166 to 193 uA over the corners.

The row is still missed. The spread over the corners shrank from 0.76 to 0.63 degree, but every corner now decides late, and the residual sigma of 0.42 degree is still the amplifiers' offsets (0.066 deg/mV against about 6 mV between them) and the comparator's. Next steps are a faster cascode (shorter channel at the same current) or a lead at the Gm drain to cancel the pole, amplifier inputs with less mismatch, and larger latch devices in the comparator.

## Attempt 3: a lead in the Gm and larger amplifiers

We first confirmed the late shift. Each extra fF on gdp and gdn moved the charge crossing 0.029 degree later at tt, which is the pole of the Gm drain with a cascode gm of about 0.13 mS. The cascode runs at 20 uA with about 0.3 V of overdrive, so a faster cascode would need a shorter channel than the lvt pmos allows (0.35 um), and l = 0.35 bought only 0.17 degree. We cancelled the pole instead with a 74 fF MIM across the degeneration resistor, which puts a zero in the Gm. 58 fF moved the crossing from +0.78 to -0.01 degree at tt.

The offset sensitivity was then traced with operating points of the bench's deck, a current probe in series with each cascode and ideal amplifiers (a VCVS of gain 10^4 each), so that only dp moved. 5 mV on dp changed the Gm's differential output by 4.6 nA and the sinks' by 2.2 nA. The Gm cascodes have an intrinsic gain of only about 7, and the sink cascodes were in triode (0.23 V across at 1.07 V on ncas). Ideal amplifiers kept 0.070 deg/mV, so the term sits in the Gm and its cascodes. 10 fF more on dp and dn added 0.013 deg/mV.

What we changed:

- the lead capacitor, 74 fF between gsp and gsn;
- the ncas diode at w = 2 (0.97 V) and the sink cascodes at w = 8, l = 1, saturated with about 0.25 V across;
- the amplifiers' input pairs at w = 32, l = 2 and their mirrors at w = 32, l = 4;
- the comparator's four input devices at w = 16, l = 1 and its cross-coupled pair at w = 2, l = 0.3.

What did not work:

- The Gm pair at w = 8, l = 1 halved the sensitivity (0.035 deg/mV), but it added 0.7 degree of lag. With 107 fF of lead to cancel it the corners spread from -0.30 (ss_cold) to +0.65 degree (ff_hot), because the lead follows the resistor and capacitor corners and the lag follows the transistors.
- The pair at w = 4, l = 1 gave 0.043 deg/mV and 0.5 degree more lag.
- A higher cascode gate (0.15 V, ideal) changed nothing, and a gate at -0.2 V raised the sensitivity to 0.11 deg/mV.

Figures of attempt 3, on the committed netlist with its wire estimates, by `signoff sim signoff/phase_detector.toml detector_phase --corner CORNER --samples 0` and `signoff sim signoff/phase_detector.toml detector_phase --corner tt --samples 20`. The signed error is the decision less the target.

| Corner | Attempt 2 (deg) | Attempt 3 (deg) |
|---|---|---|
| tt | +0.73 | +0.02 |
| ss_cold | +0.76 | -0.29 |
| ss_hot | +0.95 | -0.05 |
| ff_cold | +0.65 | -0.15 |
| ff_hot | +0.32 | -0.01 |
| 20 samples at tt, sigma of the decision | 0.42 | 0.21 |
| 20 samples at tt, worst error | 1.57 (sample 3) | 0.37 (sample 3) |

The attempt 2 corners other than tt had no wire estimate on the six new nets. The integrators swing 225 to 375 mV differential at the decision, and the widest run of a search spans 0.72 V differential at ff_cold, with both outputs between 0.26 and 0.68 V. The supply current is 165 to 193 uA over the corners and up to 200 uA over the samples, and each filter pin still sees about 17 fF, the 10 fF wire estimate included.

The detector_phase row (20 samples within 0.5 degree) is met with 0.13 degree to spare. The budget's own wording, 0.5 degree at 3 sigma, is not: the samples centre on the nominal (mean +0.02 degree), but their sigma of 0.21 degree gives 0.62 degree. What remains is mostly the amplifiers' offset difference at 0.06 deg/mV, so the next step is a Gm with a higher output resistance that does not add lag, for example a regulated cascode, or an offset-storing reset of the integrators.
