import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from tatrim import measure
from tatrim.measure import MeasurementError

LAW_WINDOW = (0.6, 1.2)        # gate above vcm over which the law is fitted, V
LAW_TOLERANCE_PCT = 1.0
TAP_TOLERANCE_PCT = 0.5


class FitError(MeasurementError):
    pass


def _checked(check, *arguments, **options):
    try:
        return check(*arguments, **options)
    except FitError:
        raise
    except MeasurementError as exc:
        raise FitError(str(exc)) from None


def _vector(*arguments, **options):
    return _checked(measure._vector, *arguments, **options)


def _scalar(*arguments, **options):
    return _checked(measure._scalar, *arguments, **options)


def _sweep(*arguments, **options):
    return _checked(measure._sweep, *arguments, **options)


@dataclass(frozen=True)
class UnitLaw:
    """g = beta x / (1 + theta x), x = knee ln(1 + exp((vg - vcm - vt0) / knee))."""
    beta: float
    vt0: float
    theta: float
    knee: float
    worst_error_pct: float

    def conductance(self, gate, vcm):
        return law_conductance(np.asarray(gate, dtype=float) - vcm, self.beta, self.vt0, self.theta, self.knee)


@dataclass(frozen=True)
class Amplifier:
    """Single pole a0 / (1 + s / (2 pi fp)) behind rout on each side."""
    a0: float
    fp: float
    rout: float
    loaded_gain: float


@dataclass(frozen=True)
class Loop:
    """Tap line at the bench copy alone, in replica ohms, and the share of the tap current beside it."""
    rtap0: float
    rtap_step: float
    share: float
    d0: float
    d1: float
    d2: float
    tap_error_pct: float


def law_conductance(overdrive_vcm, beta, vt0, theta, knee):
    shifted = (np.asarray(overdrive_vcm, dtype=float) - vt0) / knee
    soft = knee * np.where(shifted > 40, shifted, np.log1p(np.exp(np.minimum(shifted, 40))))
    return beta * soft / (1 + theta * soft)


# TRIODE UNIT

def unit_law(gate, conductance, vcm):
    """Fit the unit law to a gate sweep of one unit at the channel's common mode vcm.

    The fit weighs relative error over LAW_WINDOW above vcm, where the tuning
    loop keeps the gate at every corner, and fails beyond LAW_TOLERANCE_PCT.
    """
    gate = _vector(gate, "gate voltage", min_length=8)
    conductance = _vector(conductance, "conductance", min_length=8)
    vcm = _scalar(vcm, "vcm")
    if gate.size != conductance.size:
        raise FitError(f"gate sweep has {gate.size} voltages but {conductance.size} conductances")
    if not np.all(np.diff(gate) > 0):
        raise FitError("gate voltages must rise strictly")
    keep = (gate - vcm >= LAW_WINDOW[0]) & (gate - vcm <= LAW_WINDOW[1])
    if np.count_nonzero(keep) < 8:
        raise FitError(f"fewer than 8 sweep points lie {LAW_WINDOW[0]} to {LAW_WINDOW[1]} V above vcm")
    overdrive, measured = gate[keep] - vcm, conductance[keep]
    if np.any(measured <= 0) or not np.all(np.diff(measured) > 0):
        raise FitError("conductance must be positive and rise with the gate voltage")

    # START FROM A STRAIGHT LINE THROUGH THE UPPER HALF
    upper = overdrive >= np.median(overdrive)
    slope, intercept = np.polyfit(overdrive[upper], measured[upper], 1)
    start = [slope, -intercept / slope, 0.1, 0.05]

    def residual(p):
        return law_conductance(overdrive, *p) / measured - 1

    result = optimize.least_squares(residual, start, bounds=([1e-9, -1.0, 0.0, 1e-3], [1.0, 2.0, 10.0, 0.3]),
                                    x_scale=[slope, 0.1, 0.1, 0.01], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    worst = 100 * float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > LAW_TOLERANCE_PCT:
        raise FitError(f"unit law misses the gate sweep by {worst:.3g} %")
    return UnitLaw(*(float(value) for value in result.x), worst_error_pct=worst)


# AMPLIFIER

def amplifier(freq, unloaded, loaded, load_ohm, f_ref):
    """Single-pole amplifier behind rout, fitted to its open-loop gain into a resistive load.

    rout comes from the unloaded and loaded gains at f_ref, near the cutoffs
    where the filter uses the amplifier, because a Miller stage's output
    resistance falls far below its DC value there. a0 and fp then reproduce
    the loaded gain at the lowest frequency and at f_ref.
    """
    freq, unloaded = _sweep(freq, unloaded, "unloaded gain")
    _, loaded = _sweep(freq, loaded, "loaded gain")
    load_ohm = _scalar(load_ohm, "load", positive=True)
    f_ref = _scalar(f_ref, "f_ref", positive=True)
    if not freq[0] < f_ref < freq[-1]:
        raise FitError(f"f_ref = {f_ref:g} Hz lies outside the sweep")
    if freq[0] > f_ref / 100:
        raise FitError("the sweep must start two decades below f_ref to read the DC gain")

    def at_ref(gain):
        return math.exp(np.interp(math.log(f_ref), np.log(freq), np.log(np.abs(gain))))

    lowest = abs(loaded[0])
    ratio = at_ref(unloaded) / at_ref(loaded)
    if not lowest > 1 or not ratio >= 1:
        raise FitError(f"loaded gain {lowest:.3g} at the lowest frequency and unloaded over loaded {ratio:.4g} "
                       "at f_ref do not describe an amplifier")
    rout = load_ohm * (ratio - 1)

    # one pole through the loaded gain at the lowest frequency and at f_ref
    low, high = lowest ** 2, at_ref(loaded) ** 2
    if not high < low:
        raise FitError("loaded gain does not fall between the lowest frequency and f_ref")
    loaded_fp = math.sqrt((high * f_ref ** 2 - low * freq[0] ** 2) / (low - high))
    dc_gain = math.sqrt(low * (1 + (freq[0] / loaded_fp) ** 2))
    a0 = dc_gain * (load_ohm + rout) / load_ohm
    return Amplifier(a0=a0, fp=loaded_fp, rout=rout, loaded_gain=dc_gain)


# TUNING LOOP

def loop(codes, replica_ohm, unit_over_replica_pct, share=0.0):
    """Tap line and replica-to-unit difference from the settled loop at several trim codes.

    share is the temperature share's part of the tap current. The replica
    follows the whole tap current, so the line through the replica is the
    chain's line at the bench copy alone, divided by 1 - share.
    """
    codes = _vector(codes, "trim codes", min_length=3)
    replica_ohm = _vector(replica_ohm, "replica resistance", min_length=3)
    difference = _vector(unit_over_replica_pct, "unit over replica", min_length=3) / 100
    share = _scalar(share, "share")
    if not 0 <= share < 1:
        raise FitError(f"share {share:.4g} of the tap current must lie in 0 to 1")
    if not codes.size == replica_ohm.size == difference.size:
        raise FitError("trim codes, replica resistances and differences differ in length")
    if np.any(replica_ohm <= 0):
        raise FitError("replica resistance must be positive")
    if len(set(codes.tolist())) < 3:
        raise FitError("the loop needs three distinct trim codes")
    step, base = np.polyfit(codes, replica_ohm, 1)
    tap_error = 100 * float(np.max(np.abs((base + step * codes) / replica_ohm - 1)))
    if step <= 0 or tap_error > TAP_TOLERANCE_PCT:
        raise FitError(f"replica resistance is not a rising line in the trim code (worst {tap_error:.3g} %)")
    d2, d1, d0 = np.polyfit(codes, difference, 2)
    return Loop(rtap0=float(base * (1 - share)), rtap_step=float(step * (1 - share)), share=float(share),
                d0=float(d0), d1=float(d1), d2=float(d2), tap_error_pct=tap_error)


def settled_vtune(law, loop_fit, code, vcm, unit_count=10):
    """The gate voltage at which the replica's conductance equals the tap's."""
    tap = (loop_fit.rtap0 + loop_fit.rtap_step * code) / (1 - loop_fit.share)
    difference = loop_fit.d0 + loop_fit.d1 * code + loop_fit.d2 * code ** 2

    def mismatch(gate):
        return math.log(unit_count * float(law.conductance(gate, vcm)) * (1 + difference) * tap)

    return optimize.brentq(mismatch, vcm + law.vt0 - 0.3, vcm + 2.0, xtol=1e-9)


# CAPACITORS

def section_capacitances(matrix, nodes):
    """C1, C2 and the grounded loads of one section from its capacitance matrix.

    matrix[i][j] is the charge on node i per volt on node j with every other
    node held, so couplings are negative. C2 is the cross coupling less the
    same-side one. Other couplings are small and are counted as loads to vss.
    """
    matrix = np.asarray(matrix, dtype=float)
    expected = ("inp", "inn", "xp", "xn", "sp", "sn", "outp", "outn")
    if tuple(nodes) != expected:
        raise FitError(f"capacitance nodes must be {expected}")
    if matrix.shape != (8, 8) or not np.all(np.isfinite(matrix)):
        raise FitError(f"capacitance matrix must be finite and 8 by 8, got shape {matrix.shape}")
    index = {name: position for position, name in enumerate(expected)}
    c1 = -0.5 * (matrix[index["xp"], index["xn"]] + matrix[index["xn"], index["xp"]])
    def coupling(*pairs):
        return -sum(matrix[index[a], index[b]] + matrix[index[b], index[a]] for a, b in pairs) / (2 * len(pairs))

    # A same-side coupling from an amplifier input to its own output works
    # against C2 in the differential half circuit.
    c2 = coupling(("sp", "outn"), ("sn", "outp")) - coupling(("sp", "outp"), ("sn", "outn"))
    if c1 <= 0 or c2 <= 0:
        raise FitError(f"C1 = {c1:.4g} F and C2 = {c2:.4g} F must be positive")
    diagonal = np.diag(matrix)

    def pair(first, second, coupled):
        return 0.5 * (diagonal[index[first]] + diagonal[index[second]]) - coupled

    loads = {"ci": pair("inp", "inn", 0.0), "cx": pair("xp", "xn", c1), "cs": pair("sp", "sn", c2), "co": pair("outp", "outn", c2)}
    if any(value < 0 for value in loads.values()):
        raise FitError(f"grounded loads must not be negative: {loads}")
    return {"c1": float(c1), "c2": float(c2), **{key: float(value) for key, value in loads.items()}}
