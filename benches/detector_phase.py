"""Decision phase of the phase detector alone, by bisection of the tone's phase, one transient a step."""

import math
import sys

import numpy as np

from tatrim import detector, spice

from benches import common

FREQUENCY = 10e6
PERIOD = 1 / FREQUENCY
PEAK = 50e-3  # differential
QUADRATURE = 9
PERIODS = 32
RESET = 0.3e-6
STROBE_HIGH = 50e-9
EDGE = 100e-12
STEP = 0.25e-9
SPAN_DEG = 2.0
HALVINGS = 7
LOAD = 1e-12
# The last section's closed-loop output impedance near 10 MHz, read on
# biquad_q052's schematic at tt with its inputs held: 3.3 + j4.4 ohm a side.
SOURCE_OHM = 5.5


def bench(phase_deg, vdd):
    start = RESET
    strobe = start + PERIODS * PERIOD
    stop = strobe + STROBE_HIGH + 10e-9
    edges = detector.lo_edges(QUADRATURE, PERIODS, PERIOD, start, before=3, after=1)
    lo = detector.pwl(edges, 0, vdd, EDGE, initial=1)
    lo_b = detector.pwl([(time, 1 - level) for time, level in edges], 0, vdd, EDGE, initial=0)
    reset = detector.pwl([(start, 0)], 0, vdd, EDGE, initial=1)
    clock = detector.pwl([(strobe, 1), (strobe + STROBE_HIGH, 0)], 0, vdd, EDGE)
    return f"""
* SUPPLIES AND ENABLES
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
ven_b en_b 0 dc 0

* REFERENCE CURRENT INTO THE BIAS BLOCK'S DIODE
iref 0 iref dc {common.IREF}
xbias_diode iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FILTER OUTPUT: TONE, OUTPUT IMPEDANCE AND PIN LOAD
vtone_p tone_p 0 dc 0.5 sin(0.5 {PEAK / 2} {FREQUENCY} 0 0 {phase_deg:.6f})
vtone_n tone_n 0 dc 0.5 sin(0.5 {PEAK / 2} {FREQUENCY} 0 0 {phase_deg + 180:.6f})
rout_p tone_p outp {SOURCE_OHM}
rout_n tone_n outn {SOURCE_OHM}
cload_p outp 0 {LOAD}
cload_n outn 0 {LOAD}

* CONTROLLER SIGNALS
vlo lo_d 0 pwl({lo})
vlo_b lo_db 0 pwl({lo_b})
vreset int_rst 0 pwl({reset})
vclock cmp_clk 0 pwl({clock})

xdut outp outn lo_d lo_db int_rst cmp_clk en en_b cmp iref vdd 0 phase_detector
""", start, strobe, stop


VECTORS = ["v(xdut.ip)", "v(xdut.in)", "v(cmp)", "v(xdut.set)", "v(xdut.reset)", "v(outp)", "v(outn)", "i(vdd)"]


def transient(corner, name, phase_deg):
    body, start, strobe, stop = bench(phase_deg, corner.vdd)
    saves = " ".join(VECTORS)
    control = [common.FAST_SOLVER, ".control", "set num_threads=1", "set wr_singlescale", f"save {saves}",
               f"tran {STEP} {stop} 0 {STEP}", f"linearize {saves}", f"wrdata {name}.txt {saves}", ".endc"]
    text = common.deck(corner, f"{name} at {corner.name}", "\n".join([body, *control]), parents=[])
    spice.run(text, corner.folder, name, timeout_s=1800)
    table = spice.read_table(corner.folder / f"{name}.txt", len(VECTORS) + 1)
    wave = {vector: table[:, index + 1] for index, vector in enumerate(VECTORS)}
    wave["time"] = table[:, 0]
    return wave, start, strobe


class Search:
    """The runs of one bisection. The swing is read on the last run, next to the decision, and on the widest."""

    def __init__(self, corner):
        self.corner = corner
        self.runs = 0
        self.swings = []
        self.ranges = []
        self.current = []
        self.pin_shift = None

    def decide(self, phase_deg):
        self.runs += 1
        wave, start, strobe = transient(self.corner, f"detector_{self.runs:02d}", phase_deg)
        time = wave["time"]
        read = strobe + STROBE_HIGH / 2
        fired = [detector.logic_level(time, wave[f"v(xdut.{node})"], read, self.corner.vdd) for node in ("set", "reset")]
        if fired[0] == fired[1]:
            raise spice.NgspiceError(f"the comparator did not resolve at {phase_deg:.4f} deg")
        decision = detector.logic_level(time, wave["v(cmp)"], read, self.corner.vdd)
        if decision != fired[0]:
            raise spice.NgspiceError(f"cmp does not follow the comparator at {phase_deg:.4f} deg")

        window = (time >= start) & (time <= strobe)
        positive, negative = wave["v(xdut.ip)"][window], wave["v(xdut.in)"][window]
        self.swings.append(float(np.max(np.abs(positive - negative))))
        self.ranges.append((float(min(positive.min(), negative.min())), float(max(positive.max(), negative.max()))))
        self.current.append(-float(np.mean(wave["i(vdd)"][window])))
        pins = wave["v(outp)"][window] - wave["v(outn)"][window]
        shift = detector.sine_phase_deg(time[window], pins, FREQUENCY) - phase_deg
        self.pin_shift = (shift + 180) % 360 - 180
        print(f"step {self.runs}: phase {phase_deg:.4f} deg, cmp {int(decision)}", file=sys.stderr)
        return decision


def main():
    corner = common.Corner()
    target = detector.target_phase_deg(QUADRATURE, PERIODS)
    # The filter's own phase is taken at its pins with the 1 pF load, so the
    # source phase is carried there through the output impedance alone.
    load_shift = -math.degrees(math.atan(2 * math.pi * FREQUENCY * SOURCE_OHM * LOAD))
    search = Search(corner)
    source = detector.bisect_decision(search.decide, target - load_shift - SPAN_DEG,
                                      target - load_shift + SPAN_DEG, HALVINGS)
    decision = source + load_shift
    common.report({
        "decision_phase_deg": decision,
        "target_phase_deg": target,
        "phase_error_deg": abs(decision - target),
        "integrator_swing_mv": 1e3 * search.swings[-1],
        "integrator_swing_span_mv": 1e3 * max(search.swings),
        "integrator_low_v": search.ranges[-1][0],
        "integrator_high_v": search.ranges[-1][1],
        "pin_shift_deg": search.pin_shift,
        "current_ua": 1e6 * max(search.current),
    })


if __name__ == "__main__":
    main()
