import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

NOMINAL_CODE = 7
CODE_COUNT = 16
TAP_BASE = 0.75          # R(0) / R0, 25 of the chain's unit segments
TAP_STEP = 0.03
CHANNEL_CODES = range(5, 11)
CHANNEL_STEP_HZ = 1e6
MAX_SPREAD_PCT = 10.0


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    bits: tuple  # trim3, trim2, trim1, trim0
    scale: float
    ratios: dict
    spread_pct: float
    fit_residual_pct: float
    predicted_residual_pct: float
    saturated: bool


def tap_resistance(code, r0=1.0):
    """Tap resistance for trim code 0..15, in units of r0."""
    return r0 * (TAP_BASE + TAP_STEP * code)


def code_bits(code):
    return tuple((code >> bit) & 1 for bit in (3, 2, 1, 0))


# INPUT CHECKS

def _channel_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"channel code {code!r} is not an integer")
    if int(code) not in CHANNEL_CODES:
        raise TrimError(f"channel code {code} is outside 5..10")
    return int(code)


def _cutoff(code, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"f-3dB for channel {code} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise TrimError(f"f-3dB for channel {code} must be positive and finite, got {value}")
    return value


# TRIM

def trim(measured):
    """Trim code from f-3dB values measured at the nominal code at 27 C."""
    if not isinstance(measured, Mapping):
        raise TrimError("measurements must be a mapping of channel code to f-3dB in Hz")
    cutoffs = {}
    for code, value in measured.items():
        code = _channel_code(code)
        cutoffs[code] = _cutoff(code, value)
    if len(cutoffs) < 3:
        raise TrimError(f"need at least three channel codes, got {len(cutoffs)}")

    targets = {code: code * CHANNEL_STEP_HZ for code in cutoffs}
    ratios = {code: cutoffs[code] / targets[code] for code in sorted(cutoffs)}
    spread = 100 * (max(ratios.values()) / min(ratios.values()) - 1)
    if spread > MAX_SPREAD_PCT:
        raise TrimError(f"ratio spread {spread:.2f} % exceeds {MAX_SPREAD_PCT:g} %, the channels do not track one resistor")

    # Least squares of measured = scale * target
    scale = sum(cutoffs[c] * targets[c] for c in cutoffs) / sum(targets[c] ** 2 for c in cutoffs)
    fit_residual = 100 * max(abs(ratio / scale - 1) for ratio in ratios.values())

    # Cutoff falls as R rises, so a fast part needs more resistance
    wanted = tap_resistance(NOMINAL_CODE) * scale
    nearest = math.floor((wanted - tap_resistance(0)) / (tap_resistance(1) - tap_resistance(0)) + 0.5)
    code = min(max(nearest, 0), CODE_COUNT - 1)
    residual = 100 * (scale * tap_resistance(NOMINAL_CODE) / tap_resistance(code) - 1)

    return TrimResult(
        code=code,
        bits=code_bits(code),
        scale=scale,
        ratios=ratios,
        spread_pct=spread,
        fit_residual_pct=fit_residual,
        predicted_residual_pct=residual,
        saturated=not 0 <= nearest < CODE_COUNT,
    )
