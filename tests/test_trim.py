import numpy as np
import pytest
from scipy import signal

from tatrim.measure import f3db
from tatrim.trim import TrimError, tap_resistance, trim

BENCH_CODES = (5, 8, 10)


def measured_cutoff(code, scale):
    # Sixth-order Butterworth channel whose cutoff is scale times its target
    freq = np.geomspace(1e5, 1e8, 3001)
    b, a = signal.butter(6, 2 * np.pi * scale * code * 1e6, analog=True)
    _, gain = signal.freqs(b, a, worN=2 * np.pi * freq)
    return f3db(freq, gain)


def bench(scale, codes=BENCH_CODES):
    return {code: measured_cutoff(code, scale) for code in codes}


# CODE SELECTION

@pytest.mark.parametrize(
    "scale, code, bits, saturated",
    [
        (0.76, 0, (0, 0, 0, 0), True),
        (0.8, 1, (0, 0, 0, 1), False),
        (0.9, 4, (0, 1, 0, 0), False),
        (1.0, 7, (0, 1, 1, 1), False),
        (1.1, 10, (1, 0, 1, 0), False),
        (1.2, 13, (1, 1, 0, 1), False),
        (1.24, 15, (1, 1, 1, 1), False),
        (1.3, 15, (1, 1, 1, 1), True),
    ],
)
def test_butterworth_channels(scale, code, bits, saturated):
    result = trim(bench(scale))
    assert result.code == code
    assert tuple(result.bits) == bits
    assert result.saturated is saturated
    assert result.scale == pytest.approx(scale, rel=1e-3)
    assert result.spread_pct < 0.01
    assert result.fit_residual_pct < 0.01
    expected_residual = 100 * (result.scale * tap_resistance(7) / tap_resistance(code) - 1)
    assert result.predicted_residual_pct == pytest.approx(expected_residual)
    if not saturated:
        assert abs(result.predicted_residual_pct) < 1.6


def test_exact_scale():
    result = trim({5: 5.5e6, 8: 8.8e6, 10: 11e6})
    assert result.scale == pytest.approx(1.1)
    assert result.ratios == pytest.approx({5: 1.1, 8: 1.1, 10: 1.1})
    assert result.code == 10
    assert result.predicted_residual_pct == pytest.approx(100 * (1.1 * 0.96 / 1.05 - 1))
    assert result.spread_pct == pytest.approx(0, abs=1e-9)


def test_least_squares_fit():
    result = trim({5: 5e6, 8: 8.32e6, 10: 9.8e6})
    scale = (25 * 1.0 + 64 * 1.04 + 100 * 0.98) / (25 + 64 + 100)
    assert result.scale == pytest.approx(scale)
    assert result.spread_pct == pytest.approx(100 * (1.04 / 0.98 - 1))
    assert result.fit_residual_pct == pytest.approx(100 * (1.04 / scale - 1))
    assert result.code == 7


def test_slow_part_needs_less_resistance():
    assert trim(bench(0.95)).code < 7 < trim(bench(1.05)).code


@pytest.mark.parametrize("codes", [(5, 6, 7), (5, 7, 9, 10), (5, 6, 7, 8, 9, 10)])
def test_other_code_sets(codes):
    assert trim(bench(1.1, codes)).code == 10


def test_numpy_types():
    result = trim({np.int64(5): np.float64(5.5e6), np.int32(8): 8.8e6, 10: 11_000_000})
    assert result.code == 10


# REFUSALS

@pytest.mark.parametrize(
    "measured",
    [
        {},
        {5: 5e6, 8: 8e6},
        {5: 5e6, 8: 8e6, 10: 0.0},
        {5: 5e6, 8: -8e6, 10: 10e6},
        {5: 5e6, 8: np.nan, 10: 10e6},
        {5: 5e6, 8: np.inf, 10: 10e6},
        {5: 5e6, 8: None, 10: 10e6},
        {5: 5e6, 8: "8e6", 10: 10e6},
        {5: 5e6, 8: True, 10: 10e6},
        {4: 4e6, 8: 8e6, 10: 10e6},
        {5: 5e6, 8: 8e6, 11: 11e6},
        {5: 5e6, 7.5: 7.5e6, 10: 10e6},
        {5: 5e6, "8": 8e6, 10: 10e6},
        {True: 1e6, 8: 8e6, 10: 10e6},
        {5: 5e6, 8: 8e6, 10: 11.2e6},
        {5: 5.6e6, 8: 8e6, 10: 10e6},
        [(5, 5e6), (8, 8e6), (10, 10e6)],
    ],
)
def test_refusals(measured):
    with pytest.raises(TrimError):
        trim(measured)


def test_spread_message():
    with pytest.raises(TrimError, match="spread"):
        trim({5: 5e6, 8: 8e6, 10: 11.2e6})


# TAP LAW

def test_tap_law():
    assert tap_resistance(0) == pytest.approx(0.75)
    assert tap_resistance(7, r0=2.0) == pytest.approx(1.92)
    assert tap_resistance(15) / tap_resistance(0) == pytest.approx(1.2 / 0.75)
    steps = np.diff([tap_resistance(code) for code in range(16)])
    assert steps == pytest.approx(np.full(15, 0.03))
