"""Capacitor sizing of the three Rauch sections: predistortion and noise integral."""

import argparse
import math

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
Q_SECTIONS = {"biquad_q193": 1.932, "biquad_q071": 0.7071, "biquad_q052": 0.5176}
UNIT_OHM = 15e3          # one triode unit at the tuned gate voltage
SOURCE_OHM = 50.0        # source resistance per side, seen by the first section only
F_PREDISTORT = 7.5e6
# The whole macro at tt, trim code 6, ran 4.07 % fast with the bare values and
# then 1.62 % slow once the triode cell moved to W = 1.4 um with its body at
# vcm (trim bench at tt both times). With the 45 mV replica drop it ran 3.08 %
# slow (trim scale 0.9692, trim bench at tt), and the window leans toward slow
# RC, so the typical macro is set about 1.5 % fast at code 6. The fourth factor
# evened out ss_hot (-6.60 %) and ff_cold (+5.74 %) after trim. With the
# temperature share and all three sections drawn, ss_hot read -4.73 % (code 0)
# and ff_cold +0.77 % (code 15), and the last factor moves both to about 2.7 %.
MACRO_SCALE = 1.0407 * 0.98377 * 0.95865 * 0.99572 * 0.9786


def cascade(freq, sections, units, gbw_list, temperature=300.15, amp_noise=3e-9):
    """Gain and per-source input-referred noise PSD of the whole cascade (half circuit)."""
    resistance = UNIT_OHM / units
    s_values = 2j * np.pi * np.asarray(freq, dtype=float)
    gains = np.ones(len(s_values), dtype=complex)
    shares = {name: np.zeros(len(s_values)) for name in Q_SECTIONS}
    stage_gains, stage_noise = [], []
    for index, (c1, c2) in enumerate(sections):
        r1 = resistance + (SOURCE_OHM if index == 0 else 0.0)
        g1 = 1 / r1
        g2 = g3 = 1 / resistance
        gain_here, noise_here = [], []
        for s in s_values:
            amp = 2 * np.pi * gbw_list[index] / s
            matrix = np.array([
                [g1 + g2 + g3 + s * 2 * c1, -g3, -g2],
                [-g3, g3 + s * c2, -s * c2],
                [0, amp, 1],
            ], dtype=complex)
            inverse = np.linalg.inv(matrix)
            vo = inverse[2, 0] * g1
            # resistor noise as a current between its two nodes
            to_out = {
                "r1": abs(inverse[2, 0]) ** 2 * 4 * BOLTZMANN * temperature / r1,
                "r2": abs(inverse[2, 0]) ** 2 * 4 * BOLTZMANN * temperature * g2,
                "r3": abs(inverse[2, 0] - inverse[2, 1]) ** 2 * 4 * BOLTZMANN * temperature * g3,
                # input noise e in series with the inverting input: a row-3 source of amp * e
                "amp": abs(inverse[2, 2] * amp) ** 2 * 0.5 * amp_noise ** 2,
            }
            gain_here.append(vo)
            noise_here.append(sum(to_out.values()))
        stage_gains.append(np.array(gain_here))
        stage_noise.append(np.array(noise_here))
    names = list(Q_SECTIONS)
    for index in range(len(sections)):
        after = np.ones(len(s_values), dtype=complex)
        for later in range(index + 1, len(sections)):
            after = after * stage_gains[later]
        shares[names[index]] = stage_noise[index] * abs(after) ** 2
        gains = gains * stage_gains[index]
    # both sides add, and the differential gain equals the half-circuit gain
    return gains, {name: 2 * share / abs(gains) ** 2 for name, share in shares.items()}


def pole_pair(c1, c2, units, gbw, source):
    """Dominant pole pair (f0, Q) of one section with a single-pole amplifier."""
    resistance = UNIT_OHM / units
    r1, r2, r3 = resistance + source, resistance, resistance
    wt = 2 * np.pi * gbw
    g1, g2, g3 = 1 / r1, 1 / r2, 1 / r3
    a = np.poly1d([2 * c1, g1 + g2 + g3])
    b = np.poly1d([c2, g3])
    s = np.poly1d([1, 0])
    # nodal matrix [[a, -g3, -g2], [-g3, b, -s c2], [0, wt/s, 1]], last row times s
    det = a * (b * s + c2 * wt * s) - g3 * g3 * s + g2 * g3 * wt
    pair = min((root for root in det.roots if root.imag > 0), key=abs)
    w0 = abs(pair)
    return w0 / (2 * np.pi), w0 / (-2 * pair.real)


def ideal_values(q, f0, resistance):
    c2 = 1 / (3 * q * 2 * np.pi * f0 * resistance)
    c1_side = 9 * q * q * c2
    return c1_side / 2, c2


def predistort(q, gbw, source):
    units = 7.5
    target = np.array([F_PREDISTORT, q])
    start = np.array(ideal_values(q, F_PREDISTORT, UNIT_OHM / units))

    def error(logs):
        f0, quality = pole_pair(*np.exp(logs), units, gbw, source)
        return [math.log(f0 / target[0]), math.log(quality / target[1])]

    solution = optimize.fsolve(error, np.log(start), xtol=1e-12)
    return tuple(np.exp(solution))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gbw", type=float, nargs=3, default=[500e6, 300e6, 300e6])
    parser.add_argument("--temperature", type=float, default=358.15)
    arguments = parser.parse_args()
    sections = []
    for index, (name, q) in enumerate(Q_SECTIONS.items()):
        c1, c2 = predistort(q, arguments.gbw[index], SOURCE_OHM if index == 0 else 0.0)
        ideal = ideal_values(q, F_PREDISTORT, UNIT_OHM / 7.5)
        sections.append((c1, c2))
        print(f"{name}: C1 = {c1 * 1e12:.3f} pF (ideal {ideal[0] * 1e12:.3f}), C2 = {c2 * 1e12:.3f} pF (ideal {ideal[1] * 1e12:.3f})")
        for label, value in (("C1", c1), ("C2", c2)):
            side = math.sqrt(value * MACRO_SCALE / 2e-15) - 0.15
            print(f"  drawn {label}: {value * MACRO_SCALE * 1e12:.3f} pF, cap_mim_m3_1 w = l = {side:.2f}")
        for units in (5, 10):
            f0, quality = pole_pair(c1, c2, units, arguments.gbw[index], SOURCE_OHM if index == 0 else 0.0)
            print(f"  code {units}: f0 {f0 / 1e6:.3f} MHz ({100 * (f0 / (units * 1e6) - 1):+.2f} %), Q {quality:.4f}")
    freq = np.logspace(4, 7, 600)
    _, shares = cascade(freq, sections, 10, arguments.gbw, arguments.temperature)
    total = 0.0
    for name, share in shares.items():
        vrms = math.sqrt(np.trapezoid(share, freq))
        total += vrms ** 2
        print(f"noise {name}: {vrms * 1e6:.1f} uVrms")
    print(f"noise total, 10 kHz to 10 MHz, code 10, {arguments.temperature - 273.15:.0f} C: {math.sqrt(total) * 1e6:.1f} uVrms")


if __name__ == "__main__":
    main()
