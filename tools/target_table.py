"""Decision pairs (m, N) of the self-trim controller from the trim bench's AC tables (python3 -m tools.target_table FOLDER)."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import interpolate

from tatrim import measure, spice

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "rtl" / "selftrim_targets.svh"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODES = tuple(range(5, 11))
TRIALS = tuple(range(16))
LOW_END, HIGH_END = 16, 17                 # entries of the fifth decision
BASE, STEP = 0.75, 0.03                    # R(k) = R0 (BASE + STEP k)
BUDGET = 0.041                             # self-trim budget, fraction of cutoff
LENGTHS = tuple(range(28, 37))
TOLERANCE_DEG = 0.7
SLOPE_DEG_PER_PCT = 3.6                    # filter phase near the cutoff, for the printed shift only


class TableError(ValueError):
    pass


# AC TABLES

def response_path(folder, corner, code):
    """signoff keeps a corner's bench files one folder deeper than the bench's own."""
    for path in (folder / corner / "spec" / "trim" / corner / f"trimmed_c{code}.txt",
                 folder / corner / "spec" / "trim" / f"trimmed_c{code}.txt"):
        if path.is_file():
            return path
    raise TableError(f"no AC table for code {code} at {corner} under {folder}")


def load(folder, corners=CORNERS):
    """{corner: {code: (freq, complex gain)}} from the trim bench's wrdata tables."""
    curves = {}
    for corner in corners:
        curves[corner] = {}
        for code in CODES:
            table = spice.read_table(response_path(folder, corner, code), 3)
            curves[corner][code] = (table[:, 0], table[:, 1] + 1j * table[:, 2])
    return curves


# PHASE

def phase_deg(gain):
    """Unwrapped phase in degrees, its lowest-frequency point within 180 degrees of zero."""
    gain = np.asarray(gain, dtype=complex)
    if gain.size < 4 or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise TableError("a response needs four or more finite, nonzero points")
    return np.degrees(np.unwrap(np.angle(gain)))


def phase_at(freq, gain, frequency):
    """Phase at one frequency from a cubic spline against log frequency."""
    freq = np.asarray(freq, dtype=float)
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise TableError("frequencies must be positive and increasing")
    if not freq[0] <= frequency <= freq[-1]:
        raise TableError(f"{frequency:.4g} Hz lies outside the sweep")
    spline = interpolate.CubicSpline(np.log10(freq), phase_deg(gain))
    return float(spline(math.log10(frequency)))


def cutoff_error_pct(freq, gain, code):
    return 100.0 * (measure.f3db(freq, gain) / (code * 1e6) - 1.0)


def middle(values):
    values = list(values)
    if not values:
        raise TableError("no values to take the middle of")
    return (max(values) + min(values)) / 2.0


# TARGETS

def centring_pct(errors, code):
    """Shift of code's target cutoff that centres every corner's code 5 to 10 shape after a trim at code.

    errors is {corner: {code: f-3dB error in %}}. Each corner's shape is
    e(c') - e(code); its own centring is -(max + min) / 2, and the middle over
    the corners is taken.
    """
    shifts = []
    for corner, table in errors.items():
        shape = [table[other] - table[code] for other in CODES]
        shifts.append(-middle(shape))
    return middle(shifts)


def threshold_ratio(trial, centring):
    """Cutoff of the part that sits exactly between trial and trial - 1, over the nominal cutoff.

    The search keeps bit trial when the ideal continuous code is at least
    trial - 0.5, so the threshold sits half of the trial's own step below the
    centred target.
    """
    return (1.0 + centring / 100.0) * (1.0 - 0.5 * STEP / (BASE + STEP * trial))


def end_ratio(entry, centring):
    if entry == LOW_END:
        return (1.0 + centring / 100.0) * (1.0 - BUDGET)
    if entry == HIGH_END:
        return (1.0 + centring / 100.0) * (1.0 + BUDGET)
    raise TableError(f"entry {entry} is not an end entry")


def wanted_phase(curves, code, ratio):
    """Middle over the corners of the phase at the tone (code MHz) of a filter whose cutoff is ratio times it."""
    phases = []
    for corner, table in curves.items():
        freq, gain = table[code]
        phases.append(phase_at(freq, gain, measure.f3db(freq, gain) / ratio))
    return middle(phases)


def decision_phase(m, n, inverted=False):
    """Phase where the integral of N periods with m of them on the quadrature LO crosses zero.

    On the inverted quadrature LO (the tone three cal_clk periods later) the
    m periods pull the other way, so the crossing leads -270 degrees.
    """
    if not 0 <= m < n:
        raise TableError(f"m = {m} must lie in 0 to N - 1 for N = {n}")
    angle = math.degrees(math.atan(m / (n - m)))
    return -270.0 + angle if inverted else -270.0 - angle


def choose_pair(phase, lengths=LENGTHS):
    """(m, N, inverted, rounding in degrees) closest to phase, the plain LO and then shorter N first on a tie."""
    if not math.isfinite(phase):
        raise TableError(f"wanted phase {phase} is not finite")
    best = None
    for inverted in (False, True):
        for n in lengths:
            for m in range(1 if inverted else 0, n):
                rounding = decision_phase(m, n, inverted) - phase
                key = (round(abs(rounding), 9), inverted, n)
                if best is None or key < best[0]:
                    best = (key, m, n, inverted, rounding)
    return best[1:]


def in_gap(phase, lengths=LENGTHS):
    """A wanted phase so close to -270 degrees that the nearest pair may miss the tolerance.

    The pairs nearest -270 (m = 0) lie atan(1 / (N - 1)) either side of it
    at the longest N, and none lies between.
    """
    return abs(phase + 270.0) < math.degrees(math.atan(1 / (max(lengths) - 1)))


def excused(row):
    """An entry in the gap around -270 degrees whose nearest pair misses the tolerance."""
    return in_gap(row[2]) and abs(row[6]) > TOLERANCE_DEG


# HEADER FILE

ENTRY_LINE = r"\{3'd(\d+), 5'd(\d+)\}: target = \{1'b([01]), 6'd(\d+), 6'd(\d+)\};"


def read_header(path=OUTPUT):
    """The controller's pairs as {(channel code, entry): (m, N, inverted)}, read from the generated header."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    pairs = {}
    for row, entry, inverted, m, n in re.findall(ENTRY_LINE, text):
        key = (CODES[0] + int(row), int(entry))
        if key in pairs:
            raise TableError(f"{path} lists channel code {key[0]}, entry {key[1]} twice")
        decision_phase(int(m), int(n))
        pairs[key] = (int(m), int(n), inverted == "1")
    wanted = {(code, entry) for code in CODES for entry in (*TRIALS, LOW_END, HIGH_END)}
    if set(pairs) != wanted:
        raise TableError(f"{path} lacks {len(wanted - set(pairs))} entries and has {len(set(pairs) - wanted)} others")
    return pairs


def read_middles(path=OUTPUT):
    """Middle over the corners of the phase at each code's own f-3dB, read from the header's comment."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    middles = {int(code): float(value) for code, value in re.findall(r"(?m)^//\s+(\d+)\s.*\s(-\d+\.\d+)\s+[-+]\d+\.\d+$", text)}
    if sorted(middles) != list(CODES):
        raise TableError(f"{path} gives the middle phase of codes {sorted(middles)}")
    return middles


# HEADER

def build(curves):
    """Every entry as (code, entry, wanted phase, m, N, inverted, rounding), with the figures that the header lists."""
    errors = {corner: {code: cutoff_error_pct(*table[code], code) for code in CODES} for corner, table in curves.items()}
    own = {corner: {code: phase_at(*table[code], measure.f3db(*table[code])) for code in CODES}
           for corner, table in curves.items()}
    rows = []
    centrings = {}
    for code in CODES:
        centrings[code] = centring_pct(errors, code)
        for entry in (*TRIALS, LOW_END, HIGH_END):
            ratio = threshold_ratio(entry, centrings[code]) if entry in TRIALS else end_ratio(entry, centrings[code])
            phase = wanted_phase(curves, code, ratio)
            m, n, inverted, rounding = choose_pair(phase)
            rows.append((code, entry, phase, m, n, inverted, rounding))
    return rows, own, errors, centrings


def header_text(rows, own, errors, centrings, corners):
    lines = ["// Generated by tools/target_table.py from the trim bench's AC tables at "
             + ", ".join(corners) + ". Do not edit.",
             "//",
             "// Phase at each corner's own f-3dB (deg) and its f-3dB error after the production trim (%):",
             "//   code  " + "".join(f"{corner:>17}" for corner in corners) + "    middle  centring"]
    for code in CODES:
        cells = "".join(f"{own[corner][code]:9.2f} {errors[corner][code]:+6.2f} " for corner in corners)
        lines.append(f"//   {code:4d}  {cells}{middle(own[corner][code] for corner in corners):9.2f}  {centrings[code]:+7.3f}")
    lines += ["//",
              "// Entries 0 to 15 are the trial codes, 16 and 17 the fifth decision at code 0 and 15.",
              "// An entry is {inverted, m, N}. With inverted set its m quadrature periods take the tone three",
              "// cal_clk periods later, which moves the decision phase above -270 degrees.",
              "// Each line gives the wanted phase at the tone and the pair's rounding in degrees.",
              "function automatic logic [12:0] target(input logic [2:0] channel, input logic [4:0] entry);",
              "    case ({channel, entry})"]
    for row in rows:
        code, entry, phase, m, n, inverted, rounding = row
        note = f" nearest pair, none within {TOLERANCE_DEG}" if excused(row) else ""
        lines.append(f"        {{3'd{code - 5}, 5'd{entry}}}: target = {{1'b{int(inverted)}, 6'd{m}, 6'd{n}}};"
                     f"  // {phase:8.2f} {rounding:+5.2f}{note}")
    lines += ["        default: target = {1'b0, 6'd0, 6'd32};", "    endcase", "endfunction", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="signoff output folder holding one folder a corner")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    try:
        curves = load(arguments.folder)
        rows, own, errors, centrings = build(curves)
    except (TableError, spice.NgspiceError, measure.MeasurementError) as error:
        sys.exit(f"target_table: {error}")
    arguments.out.write_text(header_text(rows, own, errors, centrings, CORNERS))

    reached = [row for row in rows if not excused(row)]
    worst = max(reached, key=lambda row: abs(row[6]))
    print(f"worst rounding = {worst[6]:+.3f} deg (code {worst[0]}, entry {worst[1]}, wanted {worst[2]:.2f} deg)")
    normal = max((row for row in rows if row[1] in TRIALS), key=lambda row: abs(row[6]))
    print(f"worst rounding of the trial entries = {normal[6]:+.3f} deg (code {normal[0]}, entry {normal[1]})")
    for row in rows:
        code, entry, phase, m, n, inverted, rounding = row
        if entry in (LOW_END, HIGH_END):
            # a high-end threshold that lags the wanted phase raises err on parts closer to the target
            inward = rounding < 0 if entry == HIGH_END else rounding > 0
            print(f"code {code} {'high' if entry == HIGH_END else 'low'} end: wanted {phase:.2f} deg,"
                  f" set at {decision_phase(m, n, inverted):.2f} deg by ({m}, {n}{', inverted' if inverted else ''}),"
                  f" {abs(rounding) / SLOPE_DEG_PER_PCT:.2f} % of cutoff {'inward' if inward else 'outward'}"
                  f"{', outside the tolerance' if excused(row) else ''}")
    outside = [row for row in reached if abs(row[6]) > TOLERANCE_DEG]
    if outside:
        sys.exit(f"target_table: {len(outside)} entries lie more than {TOLERANCE_DEG} deg from their pair")


if __name__ == "__main__":
    main()
