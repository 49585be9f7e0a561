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
