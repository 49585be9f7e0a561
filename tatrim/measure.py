import numbers

import numpy as np
from scipy import interpolate, optimize

COHERENCE_TOLERANCE = 1e-6


class MeasurementError(ValueError):
    pass


# INPUT CHECKS

def _vector(values, name, complex_ok=False, min_length=2):
    try:
        array = np.asarray(values)
    except Exception as exc:
        raise MeasurementError(f"{name} is not an array: {exc}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasurementError(f"{name} needs at least {min_length} points, got {array.size}")
    kind = array.dtype.kind
    if kind == "c" and not complex_ok:
        raise MeasurementError(f"{name} must be real")
    if kind not in "iufc":
        raise MeasurementError(f"{name} must be numeric, got dtype {array.dtype}")
    array = array.astype(complex if kind == "c" else float)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} contains nan or inf")
    return array


def _scalar(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasurementError(f"{name} must be a number, got {value!r}")
    number = float(value)
    if not np.isfinite(number):
        raise MeasurementError(f"{name} must be finite, got {number}")
    if positive and number <= 0:
        raise MeasurementError(f"{name} must be positive, got {number}")
    return number


def _matched(first, second, names):
    if first.size != second.size:
        raise MeasurementError(f"{names[0]} has {first.size} points but {names[1]} has {second.size}")


def _increasing(array, name):
    if not np.all(np.diff(array) > 0):
        raise MeasurementError(f"{name} must be strictly increasing")


def _sweep(freq, response, name):
    freq = _vector(freq, "freq")
    response = _vector(response, name, complex_ok=True)
    _matched(freq, response, ("freq", name))
    _increasing(freq, "freq")
    if freq[0] <= 0:
        raise MeasurementError("freq must be positive for log interpolation")
    return freq, response


def _magnitude_db(response, name):
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasurementError(f"|{name}| must be positive everywhere")
    return 20 * np.log10(magnitude)


# FREQUENCY RESPONSE

def _first_drop(x, relative_db, depth):
    """x where relative_db first falls depth dB below zero, interpolated linearly; None if never."""
    below = np.nonzero(relative_db <= -depth)[0]
    if below.size == 0:
        return None
    upper = below[0]
    lower = upper - 1
    fraction = (-depth - relative_db[lower]) / (relative_db[upper] - relative_db[lower])
    return x[lower] + fraction * (x[upper] - x[lower])


def f3db(freq, gain):
    """First frequency where |gain| is 3 dB below its value at the lowest frequency.

    A straight line of dB between points 40 a decade apart reads a sixth-order
    edge up to 0.3 % low, so the crossing is taken from a cubic spline of dB
    against log frequency over the bracketing interval.
    """
    freq, gain = _sweep(freq, gain, "gain")
    level = _magnitude_db(gain, "gain")
    relative = level - level[0]
    log_freq = np.log10(freq)
    below = np.nonzero(relative <= -3.0)[0]
    if below.size == 0:
        raise MeasurementError("gain never falls 3 dB below its low-frequency value")
    upper = below[0]
    if upper == 0:
        raise MeasurementError("gain is 3 dB down at the first point")
    if freq.size < 4:
        return float(10 ** _first_drop(log_freq, relative, 3.0))
    spline = interpolate.CubicSpline(log_freq, relative + 3.0)
    return float(10 ** optimize.brentq(spline, log_freq[upper - 1], log_freq[upper], xtol=1e-12))


def attenuation_db(freq, gain, f):
    """Loss at f relative to the lowest frequency, positive when |gain| has dropped."""
    freq, gain = _sweep(freq, gain, "gain")
    f = _scalar(f, "f", positive=True)
    if not freq[0] <= f <= freq[-1]:
        raise MeasurementError(f"f = {f:g} Hz lies outside the sweep {freq[0]:g}..{freq[-1]:g} Hz")
    level = _magnitude_db(gain, "gain")
    at_f = np.interp(np.log10(f), np.log10(freq), level)
    return float(level[0] - at_f)


# SAMPLED RECORDS

def _coherent_bin(count, dt, f):
    periods = f * count * dt
    cycles = round(periods)
    if cycles < 1 or abs(periods - cycles) > COHERENCE_TOLERANCE * periods:
        raise MeasurementError(f"record of {count * dt:g} s holds {periods:.9g} periods of {f:g} Hz, not a whole number")
    if 2 * cycles >= count:
        raise MeasurementError(f"tone {f:g} Hz is at or above the Nyquist frequency")
    return cycles


def tone_amplitude(v, dt, f):
    """Peak amplitude of tone f by a single-bin DFT over a coherent record.

    The record must not repeat its first sample at the end. A transient
    saved on a period boundary carries one extra point, which must be dropped.
    """
    v = _vector(v, "v", min_length=4)
    dt = _scalar(dt, "dt", positive=True)
    f = _scalar(f, "f", positive=True)
    cycles = _coherent_bin(v.size, dt, f)
    index = np.arange(v.size)
    projection = np.dot(v, np.exp(-2j * np.pi * cycles * index / v.size))
    return float(2 * abs(projection) / v.size)


def im3_dbc(v, dt, f1, f2):
    """Larger third-order product over the smaller tone, in dBc."""
    f1 = _scalar(f1, "f1", positive=True)
    f2 = _scalar(f2, "f2", positive=True)
    if f1 == f2:
        raise MeasurementError("the two tones must differ")
    lower_product = 2 * f1 - f2
    upper_product = 2 * f2 - f1
    if lower_product <= 0 or upper_product <= 0:
        raise MeasurementError("tones more than an octave apart put an IM3 product at or below DC")

    tones = [tone_amplitude(v, dt, f) for f in (f1, f2)]
    products = [tone_amplitude(v, dt, f) for f in (lower_product, upper_product)]
    carrier = min(tones)
    if carrier <= 0:
        raise MeasurementError("a tone is missing from the record")

    # Clamp at the double-precision floor, because an ideal record can give an exact zero
    worst = max(max(products), np.finfo(float).eps * carrier)
    return float(20 * np.log10(worst / carrier))


def spectrum_dbc(v, dt, f_ref):
    """Single-sided spectrum of a coherent record in dB relative to the tone at f_ref.

    Bins carry peak amplitude on the scale of tone_amplitude, so with the
    smaller tone as f_ref the larger IM3 product reads what im3_dbc returns.
    """
    v = _vector(v, "v", min_length=4)
    dt = _scalar(dt, "dt", positive=True)
    f_ref = _scalar(f_ref, "f_ref", positive=True)
    carrier = tone_amplitude(v, dt, f_ref)
    if carrier <= 0:
        raise MeasurementError(f"the reference tone {f_ref:g} Hz is missing from the record")

    amplitude = 2 * np.abs(np.fft.rfft(v)) / v.size
    amplitude[0] /= 2
    if v.size % 2 == 0:
        amplitude[-1] /= 2
    freq = np.fft.rfftfreq(v.size, dt)
    floor = np.finfo(float).eps * carrier
    return freq, 20 * np.log10(np.maximum(amplitude, floor) / carrier)


# NOISE

def integrated_noise(freq, density, f_lo, f_hi):
    """RMS noise in V from a density in V/rtHz over [f_lo, f_hi]."""
    freq, density = _sweep(freq, density, "density")
    if density.dtype.kind == "c":
        raise MeasurementError("density must be real")
    if np.any(density <= 0):
        raise MeasurementError("density must be positive")
    f_lo = _scalar(f_lo, "f_lo", positive=True)
    f_hi = _scalar(f_hi, "f_hi", positive=True)
    if f_hi <= f_lo:
        raise MeasurementError("f_hi must be above f_lo")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise MeasurementError(f"sweep {freq[0]:g}..{freq[-1]:g} Hz does not cover {f_lo:g}..{f_hi:g} Hz")

    log_freq = np.log10(freq)
    log_density = np.log10(density)
    ends = np.array([f_lo, f_hi])
    end_density = 10 ** np.interp(np.log10(ends), log_freq, log_density)
    inside = (freq > f_lo) & (freq < f_hi)
    grid = np.concatenate(([f_lo], freq[inside], [f_hi]))
    values = np.concatenate(([end_density[0]], density[inside], [end_density[1]]))
    power = np.sum(0.5 * (values[1:] ** 2 + values[:-1] ** 2) * np.diff(grid))
    return float(np.sqrt(power))


# LOOP GAIN

def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    scalar = np.ndim(tv) == 0 and np.ndim(ti) == 0
    tv = _vector(np.atleast_1d(tv), "tv", complex_ok=True, min_length=1).astype(complex)
    ti = _vector(np.atleast_1d(ti), "ti", complex_ok=True, min_length=1).astype(complex)
    _matched(tv, ti, ("tv", "ti"))
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasurementError("tv + ti + 2 is zero, the injections are inconsistent")
    loop = (tv * ti - 1) / denominator
    return complex(loop[0]) if scalar else loop


def phase_margin(freq, loop_gain):
    """Unity-gain frequency and phase margin in degrees at the worst crossing."""
    freq, loop_gain = _sweep(freq, loop_gain, "loop_gain")
    level = _magnitude_db(loop_gain, "loop_gain")
    if level[0] < 0:
        raise MeasurementError("|T| is below 1 at the first point")

    angle = np.angle(loop_gain)
    start = angle[0] if angle[0] > -np.pi else np.pi
    phase = np.degrees(np.unwrap(angle) - angle[0] + start)

    crossings = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if crossings.size == 0:
        raise MeasurementError("|T| never crosses 1 going down")

    log_freq = np.log10(freq)
    results = []
    for lower in crossings:
        fraction = -level[lower] / (level[lower + 1] - level[lower])
        unity = 10 ** (log_freq[lower] + fraction * (log_freq[lower + 1] - log_freq[lower]))
        crossing_phase = phase[lower] + fraction * (phase[lower + 1] - phase[lower])
        results.append((float(unity), float(180 + crossing_phase)))
    return min(results, key=lambda pair: pair[1])


# TIME DOMAIN

def settling_time(t, v, final, tol, t_start):
    """Time from t_start until v stays within final +/- tol."""
    t = _vector(t, "t")
    v = _vector(v, "v")
    _matched(t, v, ("t", "v"))
    _increasing(t, "t")
    final = _scalar(final, "final")
    tol = _scalar(tol, "tol", positive=True)
    t_start = _scalar(t_start, "t_start")
    if t[-1] < t_start:
        raise MeasurementError(f"record ends at {t[-1]:g} s, before t_start = {t_start:g} s")
    if abs(v[-1] - final) > tol:
        raise MeasurementError(f"v has not settled by the end of the record ({v[-1]:g} vs {final:g} +/- {tol:g})")

    first = max(int(np.searchsorted(t, t_start, side="right")) - 1, 0)
    outside = np.nonzero(np.abs(v[first:] - final) > tol)[0]
    if outside.size == 0:
        return 0.0

    last = first + outside[-1]
    edge = final + tol if v[last] > final else final - tol
    entry = t[last] + (edge - v[last]) / (v[last + 1] - v[last]) * (t[last + 1] - t[last])
    return float(max(entry - t_start, 0.0))


def p1db(amplitude_in, amplitude_out):
    """Input amplitude where the gain is 1 dB below its small-signal value."""
    amplitude_in = _vector(amplitude_in, "amplitude_in")
    amplitude_out = _vector(amplitude_out, "amplitude_out")
    _matched(amplitude_in, amplitude_out, ("amplitude_in", "amplitude_out"))
    _increasing(amplitude_in, "amplitude_in")
    if amplitude_in[0] <= 0 or np.any(amplitude_out <= 0):
        raise MeasurementError("amplitudes must be positive")

    level_in = 20 * np.log10(amplitude_in)
    gain = 20 * np.log10(amplitude_out) - level_in
    level = _first_drop(level_in, gain - gain[0], 1.0)
    if level is None:
        raise MeasurementError("gain never compresses by 1 dB over the input range")
    return float(10 ** (level / 20))


def drift(held, reference):
    """Error at the held temperature less the error at the reference temperature, code by code.

    Both are mappings of channel code to error in %, and the result is in
    percentage points. The codes of the two must be the same.
    """
    tables = []
    for table, name in ((held, "held"), (reference, "reference")):
        if not hasattr(table, "items") or not table:
            raise MeasurementError(f"{name} errors must be a non-empty mapping of code to %")
        tables.append({code: _scalar(value, f"{name} error at code {code}") for code, value in table.items()})
    held, reference = tables
    if set(held) != set(reference):
        raise MeasurementError(f"held codes {sorted(held)} differ from reference codes {sorted(reference)}")
    return {code: held[code] - reference[code] for code in sorted(held)}


# LOGIC EDGES

def crossings(t, v, level, edge):
    """Times where v crosses level upward (edge "rise") or downward ("fall"), interpolated linearly."""
    t = _vector(t, "t")
    v = _vector(v, "v")
    _matched(t, v, ("t", "v"))
    _increasing(t, "t")
    level = _scalar(level, "level")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def edge_delays(source, delayed, limit):
    """Delay from each source edge to the first delayed edge that follows it within limit.

    Every source edge must have its partner, and no delayed edge may serve two.
    """
    source = _vector(source, "source", min_length=1)
    delayed = _vector(delayed, "delayed", min_length=1)
    limit = _scalar(limit, "limit", positive=True)
    for array, name in ((source, "source"), (delayed, "delayed")):
        if array.size > 1:
            _increasing(array, name)
    index = np.searchsorted(delayed, source, side="left")
    if np.any(index >= delayed.size):
        raise MeasurementError("a source edge has no delayed edge after it")
    delays = delayed[index] - source
    if np.any(delays > limit):
        raise MeasurementError(f"a source edge has no delayed edge within {limit:g} s")
    if np.unique(index).size != index.size:
        raise MeasurementError("two source edges share one delayed edge")
    return delays


def wrong_levels(values, expected, vdd, margin=0.2):
    """Count of samples that do not sit within margin * vdd of their expected rail."""
    values = _vector(values, "values", min_length=1)
    expected = _vector(expected, "expected", min_length=1)
    _matched(values, expected, ("values", "expected"))
    vdd = _scalar(vdd, "vdd", positive=True)
    margin = _scalar(margin, "margin", positive=True)
    if not np.all((expected == 0) | (expected == 1)):
        raise MeasurementError("expected levels must be 0 or 1")
    right = np.where(expected == 1, values > (1 - margin) * vdd, values < margin * vdd)
    return int(np.count_nonzero(~right))
