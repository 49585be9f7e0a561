import math
import warnings

import numpy as np
import pytest

from benches import im3, stability
from tatrim.measure import MeasurementError

# COHERENT TWO-TONE GRID


def test_locked_pair_keeps_the_bench_grid():
    assert im3.common_period(2.0e6, 2.2e6) * 10 ** 6 == 5
    assert im3.coherent_grid(2.0e6, 2.2e6) == (im3.START, im3.STOP, im3.STEP)


@pytest.mark.parametrize("tones, period", [((1.0e6, 1.1e6), 10e-6), ((3.0e6, 3.3e6), 10e-6 / 3), ((3.3e6, 3.0e6), 10e-6 / 3)])
def test_grid_holds_one_period_of_tones_and_products(tones, period):
    start, stop, step = im3.coherent_grid(*tones)
    assert stop - start == pytest.approx(period, rel=1e-12)
    assert step <= im3.STEP and start >= im3.SETTLE
    assert start / step == pytest.approx(round(start / step), abs=1e-6)
    first, second = tones
    for frequency in (first, second, 2 * first - second, 2 * second - first):
        cycles = frequency * (stop - start)
        assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_grid_reads_a_planted_product():
    tones = (1.5e6, 1.65e6)
    start, stop, step = im3.coherent_grid(*tones)
    time = start + np.arange(round((stop - start) / step)) * step
    record = sum(np.cos(2 * np.pi * frequency * time) for frequency in tones)
    record = record + 10 ** (-50 / 20) * np.cos(2 * np.pi * 1.8e6 * time)
    assert im3.measure.im3_dbc(record, step, *tones) == pytest.approx(-50, abs=0.01)


@pytest.mark.parametrize("tones", [(2.0e6, 2.2001e6), (1.0e6, math.pi * 1e6), (2.0e6, 2.0e6), (0.0, 2.2e6),
                                   (-2.0e6, 2.2e6), (math.nan, 2.2e6)])
def test_grid_refuses_pairs_without_a_short_common_period(tones):
    with pytest.raises(MeasurementError):
        im3.coherent_grid(*tones)


# STABILITY OPEN-LOOP READ

FREQUENCY = np.logspace(5, 10, 101)
GAIN, POLE = 1000.0, 1e4
NULLING, MILLER, GM2 = 300.0, 1.3e-12, 1 / 50


def drive_table(zero_input_above=None, zero_input_at=()):
    """One section: a single-pole amplifier behind a 1 V source, and its nulling branch."""
    amplifier = GAIN / (1 + 1j * FREQUENCY / POLE)
    output = 0.5 * np.ones_like(FREQUENCY, dtype=complex)
    input_p = 0.5 + output / amplifier
    input_n = 0.5 - output / amplifier
    if zero_input_above is not None:
        input_n = np.where(FREQUENCY > zero_input_above, input_p, input_n)
    for index in zero_input_at:
        input_n[index] = input_p[index]
    branch_current = 1e-3 * np.ones_like(output)
    branch = (NULLING + 1 / (2j * np.pi * FREQUENCY * MILLER)) * branch_current
    columns = [np.full_like(output, 0.5), np.full_like(output, -0.5), input_p, input_n, output, -output,
               branch, np.zeros_like(output), branch_current]
    table = [FREQUENCY]
    for column in columns:
        table += [column.real, column.imag]
    return np.column_stack(table)


def test_open_loop_read_known_answer():
    figures = stability.amplifier_figures(drive_table(), [GM2])[0]
    assert figures["aol_db"] == pytest.approx(20 * np.log10(GAIN / abs(1 + 1j * 1e5 / POLE)), abs=0.01)
    assert figures["amp_ugf_mhz"] == pytest.approx(GAIN * POLE / 1e6, rel=0.01)
    assert figures["zero_mhz"] == pytest.approx(1 / (2 * np.pi * MILLER * (NULLING - 1 / GM2)) / 1e6, rel=1e-6)


@pytest.mark.parametrize("zeros", [{"zero_input_above": 5e9}, {"zero_input_at": [60]}])
def test_open_loop_read_refuses_zero_input_quietly(zeros):
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        refused = stability.amplifier_figures(drive_table(**zeros), [GM2])[0]
    assert refused == stability.amplifier_figures(drive_table(), [GM2])[0]


@pytest.mark.parametrize("index", [0, 10, 20])
def test_open_loop_read_fails_on_a_zero_input_it_needs(index):
    # 100 kHz is the gain read and |A| falls through 10 at 1 MHz (point 20)
    with pytest.raises(MeasurementError):
        stability.amplifier_figures(drive_table(zero_input_at=[index]), [GM2])


def test_open_loop_read_fails_with_no_input_at_all():
    with pytest.raises(MeasurementError):
        stability.amplifier_figures(drive_table(zero_input_above=0), [GM2])
