import math

import numpy as np
import pytest

from tatrim.detector import (
    bisect_decision,
    lo_edges,
    logic_level,
    pwl,
    quadrature_periods,
    sine_phase_deg,
    target_phase_deg,
)
from tatrim.measure import MeasurementError


# SCHEDULE

def test_schedule_spreads_quadrature_periods():
    schedule = quadrature_periods(9, 32)
    assert sum(schedule) == 9
    assert [j for j, quadrature in enumerate(schedule) if quadrature] == [3, 7, 10, 14, 17, 21, 24, 28, 31]


def test_schedule_ends():
    assert quadrature_periods(0, 28) == [False] * 28
    assert quadrature_periods(36, 36) == [True] * 36


@pytest.mark.parametrize("m, n", [(-1, 32), (33, 32), (5, 0), (5.0, 32), (True, 32), ("9", 32)])
def test_schedule_refuses_bad_counts(m, n):
    with pytest.raises(MeasurementError):
        quadrature_periods(m, n)


def test_target_phase():
    assert target_phase_deg(9, 32) == pytest.approx(-291.3706, abs=1e-4)
    assert target_phase_deg(0, 32) == pytest.approx(-270.0)
    # the integral of the ideal demodulated tone vanishes there
    phase = math.radians(target_phase_deg(9, 32))
    assert 23 * math.cos(phase) - 9 * math.sin(phase) == pytest.approx(0, abs=1e-12)


def integral(phase_deg, m=9, n=32, steps=4000):
    """Ideal demodulated integral of sin(wt + phase) over the schedule, from the LO edges."""
    edges = lo_edges(m, n, 1.0, 0.0)
    time = (np.arange(n * steps) + 0.5) / steps
    transitions = np.array([edge for edge, _ in edges])
    levels = np.array([level for _, level in edges])
    lo = levels[np.searchsorted(transitions, time, side="right") - 1]
    return np.sum(np.sin(2 * np.pi * time + math.radians(phase_deg)) * np.where(lo == 1, 1, -1)) / steps


def test_lo_edges_put_the_zero_at_the_target():
    target = target_phase_deg(9, 32)
    assert integral(target) == pytest.approx(0, abs=1e-6)
    # the filter lagging the target gives a positive integral, so cmp = 1
    assert integral(target - 1) > 0.2
    assert integral(target + 1) < -0.2


def test_lo_edges_of_a_quadrature_period():
    edges = lo_edges(1, 1, 100e-9, 300e-9)
    assert [level for _, level in edges] == [0, 1, 0]
    assert [time for time, _ in edges] == pytest.approx([300e-9, 325e-9, 375e-9])


def test_lo_edges_merge_across_periods():
    edges = lo_edges(1, 2, 1.0, 1.0, before=1, after=1)
    # in-phase, in-phase, quadrature, in-phase
    assert edges == [(0.0, 1), (0.5, 0), (1.0, 1), (1.5, 0), (2.25, 1), (2.75, 0), (3.0, 1), (3.5, 0)]


def test_pwl_centres_each_transition():
    text = pwl([(1e-6, 1), (2e-6, 0)], 0, 1.8, 100e-12)
    values = [float(token) for token in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0, 0, 1.8, 1.8, 0]
    assert (times[1] + times[2]) / 2 == pytest.approx(1e-6)
    assert (times[3] + times[4]) / 2 == pytest.approx(2e-6)


def test_pwl_refuses_an_edge_at_time_zero():
    with pytest.raises(MeasurementError):
        pwl([(0.0, 1)], 0, 1.8, 100e-12)


# READING A RUN

def test_logic_level():
    time = np.linspace(0, 1e-6, 101)
    signal = np.where(time < 0.5e-6, 0.0, 1.8)
    assert logic_level(time, signal, 0.8e-6, 1.8) is True
    assert logic_level(time, signal, 0.2e-6, 1.8) is False


def test_logic_level_refuses_a_middle_value_and_a_time_outside():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        logic_level(time, np.full(101, 0.9), 0.5e-6, 1.8)
    with pytest.raises(MeasurementError):
        logic_level(time, np.zeros(101), 2e-6, 1.8)
    with pytest.raises(MeasurementError):
        logic_level(time, np.full(101, np.nan), 0.5e-6, 1.8)


@pytest.mark.parametrize("phase", [-291.37, -30.0, 75.0, 170.0])
def test_sine_phase(phase):
    time = np.linspace(0, 2e-6, 4001)
    signal = 0.5 + 0.05 * np.sin(2 * np.pi * 10e6 * time + math.radians(phase))
    measured = sine_phase_deg(time, signal, 10e6)
    assert (measured - phase + 180) % 360 - 180 == pytest.approx(0, abs=1e-6)


def test_sine_phase_refuses_a_short_record():
    time = np.linspace(0, 50e-9, 101)
    with pytest.raises(MeasurementError):
        sine_phase_deg(time, np.sin(2 * np.pi * 10e6 * time), 10e6)


# SEARCH

def test_bisection_finds_the_threshold_in_both_directions():
    for threshold in (-291.1, -291.7):
        calls = []

        def decide(phase):
            calls.append(phase)
            return phase < threshold

        found = bisect_decision(decide, -295.37, -287.37, 9)
        assert found == pytest.approx(threshold, abs=8 / 2 ** 10)
        assert len(calls) == 11


def test_bisection_refuses_an_interval_without_the_threshold():
    with pytest.raises(MeasurementError):
        bisect_decision(lambda phase: True, -295.0, -287.0, 9)
    with pytest.raises(MeasurementError):
        bisect_decision(lambda phase: False, -295.0, -287.0, 9)
    # a swapped sign: 0 below and 1 above
    with pytest.raises(MeasurementError):
        bisect_decision(lambda phase: phase > -291.0, -295.0, -287.0, 9)


def test_bisection_refuses_bad_limits():
    with pytest.raises(MeasurementError):
        bisect_decision(lambda phase: phase < 0, 1.0, -1.0, 9)
    with pytest.raises(MeasurementError):
        bisect_decision(lambda phase: phase < 0, -1.0, 1.0, 0)
