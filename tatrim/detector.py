"""The self-trim detector's schedule, its target phase, and reading its decisions."""

import math

import numpy as np

from tatrim.measure import MeasurementError, _scalar, _vector


# SCHEDULE

def quadrature_periods(m, n):
    """Period j of an integration of n is on the quadrature LO exactly when floor((j+1) m / n) > floor(j m / n)."""
    if isinstance(m, bool) or isinstance(n, bool) or not isinstance(m, int) or not isinstance(n, int):
        raise MeasurementError(f"m and n must be integers, got {m!r} and {n!r}")
    if n < 1 or not 0 <= m <= n:
        raise MeasurementError(f"need 0 <= m <= n and n >= 1, got m = {m}, n = {n}")
    return [(j + 1) * m // n > j * m // n for j in range(n)]


def target_phase_deg(m, n):
    """Phase of the filter output against the tone at which the integral crosses zero."""
    quadrature_periods(m, n)
    return -270.0 - math.degrees(math.atan2(m, n - m))


def lo_edges(m, n, period, start, before=0, after=0):
    """Times and levels of every LO transition, from `before` periods ahead of start to `after` periods past the end.

    Periods outside the integration are in phase. A quadrature period is the
    tone delayed by a quarter period, so it starts low, rises at T/4 and falls at 3T/4.
    """
    period = _scalar(period, "period", positive=True)
    start = _scalar(start, "start")
    schedule = [False] * before + quadrature_periods(m, n) + [False] * after
    levels = []
    for index, quadrature in enumerate(schedule):
        origin = start + (index - before) * period
        if quadrature:
            levels += [(origin, 0), (origin + period / 4, 1), (origin + 3 * period / 4, 0)]
        else:
            levels += [(origin, 1), (origin + period / 2, 0)]
    edges = []
    level = None
    for time, value in levels:
        if value != level:
            edges.append((time, value))
            level = value
    return edges


def pwl(edges, low, high, rise, initial=0):
    """An ngspice PWL list for a logic waveform whose transitions are centred on the given times."""
    rise = _scalar(rise, "rise", positive=True)
    points = [(0.0, initial)]
    level = initial
    for time, value in edges:
        if value == level:
            continue
        if time - rise / 2 < points[-1][0]:
            raise MeasurementError(f"edge at {time:.4g} s leaves no room for a {rise:.3g} s transition")
        points += [(time - rise / 2, level), (time + rise / 2, value)]
        level = value
    return " ".join(f"{time:.6e} {high if value else low}" for time, value in points)


# READING A RUN

def logic_level(time, signal, at, supply):
    """True or False for the logic signal at time `at`, which must sit clearly at one rail."""
    time = _vector(time, "time")
    signal = _vector(signal, "signal")
    if time.size != signal.size:
        raise MeasurementError(f"time has {time.size} points but signal has {signal.size}")
    at = _scalar(at, "at")
    supply = _scalar(supply, "supply", positive=True)
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at:.4g} s lies outside the record, {time[0]:.4g} to {time[-1]:.4g} s")
    value = float(np.interp(at, time, signal))
    if value > 0.8 * supply:
        return True
    if value < 0.2 * supply:
        return False
    raise MeasurementError(f"logic level {value:.3f} V at {at:.4g} s is neither high nor low")


def sine_phase_deg(time, signal, frequency):
    """Phase in degrees of the fundamental of a record against sin(2 pi f t), by least squares."""
    time = _vector(time, "time")
    signal = _vector(signal, "signal")
    if time.size != signal.size:
        raise MeasurementError(f"time has {time.size} points but signal has {signal.size}")
    frequency = _scalar(frequency, "frequency", positive=True)
    if (time[-1] - time[0]) * frequency < 1:
        raise MeasurementError("the record holds less than one period")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time), np.ones_like(time)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    if math.hypot(sine, cosine) == 0:
        raise MeasurementError("the record has no component at the frequency")
    return math.degrees(math.atan2(cosine, sine))


# SEARCH

def bisect_decision(decide, low, high, steps):
    """Phase where decide() changes from True (at low) to False (at high), after a fixed count of halvings.

    Both ends are checked first. A detector that does not change its decision
    across the interval has no decision phase there and fails.
    """
    low = _scalar(low, "low")
    high = _scalar(high, "high")
    if not low < high:
        raise MeasurementError(f"low {low} must lie below high {high}")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise MeasurementError(f"steps must be a positive integer, got {steps!r}")
    if decide(low) is not True:
        raise MeasurementError(f"the decision at {low:.4f} is not 1, so the interval does not hold the threshold")
    if decide(high) is not False:
        raise MeasurementError(f"the decision at {high:.4f} is not 0, so the interval does not hold the threshold")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2
