"""cal_interface on its loads: selection truth table, enables, and the skew of the tone and LO drivers."""

import numpy as np

from tatrim import measure, spice

from benches import common

PERIOD = 100e-9
TONE_DELAY = 10e-9
LO_DELAY = TONE_DELAY + PERIOD / 4
EDGE = 0.2e-9
MAX_STEP = 20e-12
# Sample times inside each step: tone high and lo low, tone low and lo high, trim settled
SAMPLES = {"tone_high": 30e-9, "tone_low": 80e-9, "trim": 95e-9}
DATA_SETS = [(0b1111, 0b0000, 0b0000), (0b0000, 0b1111, 0b0000), (0b0000, 0b0000, 0b1111), (0b0110, 0b1001, 0b0011)]
MID = "mid"


# STIMULUS

def steps():
    """Every (cal_en, busy, trim_src) with each data set, then controller outputs at mid-level with cal_en low."""
    cases = []
    for cal_en in (0, 1):
        for busy in (0, 1):
            for trim_src in (0, 1):
                for trial, code, pin in DATA_SETS:
                    cases.append({"cal_en": cal_en, "busy": busy, "trim_src": trim_src,
                                  "trial": trial, "code": code, "pin": pin})
    for trim_src, pin in ((0, 0b1010), (0, 0b0101)):
        cases.append({"cal_en": 0, "busy": MID, "trim_src": trim_src, "trial": MID, "code": MID, "pin": pin})
    return cases


def expected(case):
    """Levels that every output must hold in one step."""
    enabled = case["cal_en"] == 1 and case["busy"] == 1
    if enabled:
        picked = case["trial"]
    else:
        picked = case["code"] if case["trim_src"] == 1 else case["pin"]
    return enabled, [(picked >> bit) & 1 for bit in range(4)]


def level(value, bit, vdd):
    if value == MID:
        return vdd / 2
    return vdd * ((value >> bit) & 1)


def pwl(name, levels, vdd):
    """A source that holds each step's level, with EDGE-long ramps at the step boundaries."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = index * PERIOD
        points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
    text = " ".join(f"{time:.4e} {value:.4g}" for time, value in points)
    return f"v{name} {name}_drive 0 pwl({text})\nr{name} {name}_drive {name} 100"


def clock(name, delay, cases, vdd):
    """The tone or LO square wave, held at half the supply in mid-level steps."""
    points = [(0.0, 0.0)]
    for index, case in enumerate(cases):
        start = index * PERIOD
        rest = vdd / 2 if case["busy"] == MID else 0.0
        points += [(start, points[-1][1]), (start + EDGE, rest)]
        if case["busy"] != MID:
            high, low = start + delay, start + delay + PERIOD / 2
            points += [(high, 0.0), (high + EDGE, vdd), (low, vdd), (low + EDGE, 0.0)]
    text = " ".join(f"{time:.4e} {value:.4g}" for time, value in points[1:] if time > 0)
    return f"v{name} {name}_drive 0 pwl(0 0 {text})\nr{name} {name}_drive {name} 100"


def bench_text(cases, vdd):
    lines = ["* SUPPLIES", f"vdd vdd 0 dc {vdd}", "vsp sp 0 dc 0.5", "vsn sn 0 dc 0.5", "iref 0 iref dc 10u",
             "xbias_diode iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58", "",
             "* CONTROLLER OUTPUTS AND PINS"]
    for name in ("cal_en", "busy", "trim_src"):
        lines.append(pwl(name, [vdd / 2 if case[name] == MID else vdd * case[name] for case in cases], vdd))
    for word in ("trial", "code", "pin"):
        for bit in range(4):
            lines.append(pwl(f"{word}{bit}", [level(case[word], bit, vdd) for case in cases], vdd))
    lines.append(clock("tone", TONE_DELAY, cases, vdd))
    lines.append(clock("lo", LO_DELAY, cases, vdd))
    words = " ".join(f"{word}{bit}" for word in ("trial", "code", "pin") for bit in range(4))
    lines += ["", "* INTERFACE",
              f"xdut cal_en busy tone lo {words} trim_src en en_b tone_d tone_db lo_d lo_db"
              " trim_eff0 trim_eff1 trim_eff2 trim_eff3 vdd 0 cal_interface",
              "", "* LOADS",
              "* tone_source on the pins' rest",
              "xtone ip in tone_d tone_db en en_b iref vdd 0 tone_source",
              "rsp sp ip 50", "rsn sn in 50",
              "* four commutating transmission gates of the detector, and its enables",
              "clo_d lo_d 0 30f", "clo_db lo_db 0 30f", "cen en 0 50f", "cen_b en_b 0 50f"]
    for bit in range(4):
        lines += [f"xtrim_n{bit} trim_b{bit} trim_eff{bit} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
                  f"xtrim_p{bit} trim_b{bit} trim_eff{bit} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"croute{bit} trim_eff{bit} 0 200f"]
    return "\n".join(lines)


VECTORS = ["v(tone)", "v(lo)", "v(en)", "v(en_b)", "v(tone_d)", "v(tone_db)", "v(lo_d)", "v(lo_db)"] + [f"v(trim_eff{bit})" for bit in range(4)]


# MEASUREMENT

def sample(time, wave, at):
    return float(np.interp(at, time, wave))


def count_wrong(time, waves, cases, vdd):
    values, levels = [], []
    for index, case in enumerate(cases):
        start = index * PERIOD
        enabled, bits = expected(case)
        at_trim = start + SAMPLES["trim"]
        for bit in range(4):
            values.append(sample(time, waves[f"v(trim_eff{bit})"], at_trim))
            levels.append(bits[bit])
        values += [sample(time, waves["v(en)"], at_trim), sample(time, waves["v(en_b)"], at_trim)]
        levels += [int(enabled), int(not enabled)]
        for moment, tone, lo in (("tone_high", 1, 0), ("tone_low", 0, 1)):
            at = start + SAMPLES[moment]
            for name, high in (("tone_d", tone), ("lo_d", lo)):
                on = int(enabled and high)
                values += [sample(time, waves[f"v({name})"], at), sample(time, waves[f"v({name}b)"], at)]
                levels += [on, 1 - on]
    return measure.wrong_levels(values, levels, vdd), len(values)


def enabled_windows(cases):
    return [(index * PERIOD, (index + 1) * PERIOD) for index, case in enumerate(cases) if expected(case)[0]]


def inside(times, windows):
    keep = np.zeros(times.size, dtype=bool)
    for start, stop in windows:
        keep |= (times > start + 1e-9) & (times < stop)
    return times[keep]


def path_delays(time, waves, source, output, windows, vdd, invert=False):
    """Delays from the source's rising and falling edges to the output's matching edges."""
    delays = {}
    for edge in ("rise", "fall"):
        out_edge = {"rise": "fall", "fall": "rise"}[edge] if invert else edge
        start = inside(measure.crossings(time, waves[source], vdd / 2, edge), windows)
        end = measure.crossings(time, waves[output], vdd / 2, out_edge)
        delays[edge] = measure.edge_delays(start, end, 5e-9)
    return delays


def skews(time, waves, cases, vdd):
    windows = enabled_windows(cases)
    delay = {
        "tone_d": path_delays(time, waves, "v(tone)", "v(tone_d)", windows, vdd),
        "tone_db": path_delays(time, waves, "v(tone)", "v(tone_db)", windows, vdd, invert=True),
        "lo_d": path_delays(time, waves, "v(lo)", "v(lo_d)", windows, vdd),
        "lo_db": path_delays(time, waves, "v(lo)", "v(lo_db)", windows, vdd, invert=True),
    }

    def worst(first, second):
        return max(float(np.max(np.abs(delay[first][edge] - delay[second][edge]))) for edge in ("rise", "fall"))

    figures = {
        "skew_tone_lo_ps": worst("tone_d", "lo_d") * 1e12,
        "skew_tone_pair_ps": worst("tone_d", "tone_db") * 1e12,
        "skew_lo_pair_ps": worst("lo_d", "lo_db") * 1e12,
        "delay_tone_d_ps": float(np.mean(np.concatenate(list(delay["tone_d"].values())))) * 1e12,
        "delay_lo_d_ps": float(np.mean(np.concatenate(list(delay["lo_d"].values())))) * 1e12,
        "edges_per_path": float(sum(array.size for array in delay["tone_d"].values())),
    }
    figures["worst_skew_ps"] = max(figures["skew_tone_lo_ps"], figures["skew_tone_pair_ps"], figures["skew_lo_pair_ps"])
    return figures


def main():
    corner = common.Corner()
    cases = steps()
    stop = len(cases) * PERIOD
    saves = " ".join(VECTORS)
    control = [".option klu", ".control", "set num_threads=1", "set wr_singlescale", f"save {saves}",
               f"tran 10p {stop:.4e} 0 {MAX_STEP:.4e}", f"wrdata cal_interface.txt {saves}", ".endc"]
    body = "\n".join([bench_text(cases, corner.vdd), *control])
    text = common.deck(corner, f"cal_interface at {corner.name}", body, parents=[])
    spice.run(text, corner.folder, "cal_interface", timeout_s=3600)
    table = spice.read_table(corner.folder / "cal_interface.txt", len(VECTORS) + 1)
    time = table[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    waves = {vector: table[keep, index + 1] for index, vector in enumerate(VECTORS)}
    time = time[keep]

    wrong, checked = count_wrong(time, waves, cases, corner.vdd)
    figures = {"wrong_bits": wrong, "checked_bits": checked}
    figures.update(skews(time, waves, cases, corner.vdd))
    common.report(figures)


if __name__ == "__main__":
    main()
