import math

import numpy as np
import pytest
from scipy import signal

from tatrim import spice
from tools import target_table as table


def butterworth(cutoff, freq=None):
    """Sixth-order Butterworth response, whose phase at its cutoff is exactly -270 degrees."""
    freq = np.geomspace(1e5, 1e8, 121) if freq is None else freq
    b, a = signal.butter(6, 2 * np.pi * cutoff, analog=True)
    _, gain = signal.freqs(b, a, worN=2 * np.pi * freq)
    return freq, gain


# DECISION PAIRS

@pytest.mark.parametrize("m, n, phase", [(0, 32, -270.0), (16, 32, -315.0), (5, 32, -280.4915), (14, 28, -315.0)])
def test_decision_phase(m, n, phase):
    assert table.decision_phase(m, n) == pytest.approx(phase, abs=1e-3)


@pytest.mark.parametrize("m, n", [(-1, 32), (32, 32), (40, 36)])
def test_decision_phase_refuses_impossible_pairs(m, n):
    with pytest.raises(table.TableError):
        table.decision_phase(m, n)


@pytest.mark.parametrize("m, n, phase", [(2, 32, -266.1859), (1, 36, -268.3634), (0, 32, -270.0)])
def test_inverted_pairs_lead_minus_270(m, n, phase):
    assert table.decision_phase(m, n, inverted=True) == pytest.approx(phase, abs=1e-3)


def test_choose_pair_finds_an_exact_pair():
    m, n, inverted, rounding = table.choose_pair(table.decision_phase(7, 29))
    assert (m, n, inverted) == (7, 29, False)
    assert rounding == pytest.approx(0.0, abs=1e-9)


def test_choose_pair_takes_the_inverted_lo_above_minus_270():
    m, n, inverted, rounding = table.choose_pair(table.decision_phase(3, 30, inverted=True))
    assert inverted and m / n == pytest.approx(0.1)
    assert rounding == pytest.approx(0.0, abs=1e-9)
    assert table.choose_pair(-270.0)[:3] == (0, 28, False)


def test_choose_pair_stays_within_tolerance_over_the_targets():
    worst = max(abs(table.choose_pair(phase)[3]) for phase in np.linspace(-310.0, -272.0, 381))
    assert worst < table.TOLERANCE_DEG
    worst = max(abs(table.choose_pair(phase)[3]) for phase in np.linspace(-268.0, -255.0, 131))
    assert worst < table.TOLERANCE_DEG


def test_choose_pair_orders_phases():
    early = table.decision_phase(*table.choose_pair(-280.0)[:3])
    late = table.decision_phase(*table.choose_pair(-300.0)[:3])
    assert early == pytest.approx(-280.0, abs=0.7)
    assert late == pytest.approx(-300.0, abs=0.7)


def test_choose_pair_refuses_nan():
    with pytest.raises(table.TableError):
        table.choose_pair(float("nan"))


# PHASE READING

def test_phase_at_cutoff_of_a_butterworth():
    freq, gain = butterworth(5e6)
    assert table.phase_at(freq, gain, 5e6) == pytest.approx(-270.0, abs=0.05)


def test_phase_at_half_the_cutoff():
    freq, gain = butterworth(5e6)
    exact = np.degrees(np.unwrap(np.angle(butterworth(5e6, np.geomspace(1e5, 2.5e6, 400))[1])))[-1]
    assert table.phase_at(freq, gain, 2.5e6) == pytest.approx(exact, abs=0.05)


def test_phase_at_refuses_a_frequency_outside_the_sweep():
    freq, gain = butterworth(5e6)
    with pytest.raises(table.TableError):
        table.phase_at(freq, gain, 2e8)


@pytest.mark.parametrize("gain", [np.array([1, 1, np.nan, 1], dtype=complex), np.array([1, 0, 1, 1], dtype=complex),
                                  np.array([1, 1], dtype=complex)])
def test_phase_deg_refuses_garbled_responses(gain):
    with pytest.raises(table.TableError):
        table.phase_deg(gain)


# TARGETS

def test_centring_takes_the_middle_of_the_corners_in_either_order():
    linear = {code: code - 10.0 for code in table.CODES}          # -5 % at code 5, 0 at code 10
    flat = {code: -2.0 for code in table.CODES}
    for errors in ({"a": linear, "b": flat}, {"b": flat, "a": linear}):
        # after a trim at code 10 the linear corner spans -5 to 0, so it centres by +2.5
        assert table.centring_pct(errors, 10) == pytest.approx(1.25)
        # after a trim at code 5 it spans 0 to +5, so it centres by -2.5
        assert table.centring_pct(errors, 5) == pytest.approx(-1.25)


def test_threshold_sits_half_a_step_below_the_target():
    assert table.threshold_ratio(0, 0.0) == pytest.approx(0.98)
    assert table.threshold_ratio(15, 0.0) == pytest.approx(0.9875)
    assert table.threshold_ratio(0, 1.0) == pytest.approx(0.98 * 1.01)


def test_end_entries_move_outward():
    assert table.end_ratio(table.LOW_END, 0.0) == pytest.approx(0.959)
    assert table.end_ratio(table.HIGH_END, 0.0) == pytest.approx(1.041)
    with pytest.raises(table.TableError):
        table.end_ratio(3, 0.0)


def test_wanted_phase_lags_for_a_lower_threshold():
    # 400 points a decade: at the trim bench's 40 the f-3dB read alone moves the phase by about 0.15 degree
    dense = np.geomspace(1e5, 1e8, 1201)
    curves = {"a": {10: butterworth(10e6, dense)}, "b": {10: butterworth(10.5e6, dense)}}
    # a Butterworth is 3.01 dB down at its cutoff, so its 3.00 dB point sits a little lower
    edge = (10 ** 0.3 - 1) ** (1 / 12)
    exact = np.degrees(np.unwrap(np.angle(butterworth(10e6, np.geomspace(1e5, 1e7 * edge, 400))[1])))[-1]
    assert table.wanted_phase(curves, 10, 1.0) == pytest.approx(exact, abs=0.02)
    assert table.wanted_phase(curves, 10, 0.98) < -272.0
    assert table.wanted_phase(curves, 10, 1.041) > -270.0


def test_gap_spans_the_nearest_pairs_either_side_of_minus_270():
    assert table.in_gap(-270.9) and table.in_gap(-269.1)
    assert not table.in_gap(-271.7) and not table.in_gap(-268.3)


def test_only_an_entry_in_the_gap_that_misses_is_excused():
    assert table.excused((7, table.HIGH_END, -270.86, 1, 36, False, -0.78))
    assert not table.excused((7, table.HIGH_END, -270.3, 0, 28, False, 0.3))
    assert not table.excused((7, 3, -290.0, 8, 30, False, 0.8))


# HEADER FILE

def test_read_header_reads_every_entry_of_the_committed_table():
    pairs = table.read_header()
    assert len(pairs) == len(table.CODES) * 18
    for (code, entry), (m, n, inverted) in pairs.items():
        assert 0 <= m < n and n in table.LENGTHS
        # only the fifth decision at code 15 may lead -270 degrees
        assert not inverted or entry == table.HIGH_END


def test_read_header_returns_what_header_text_wrote(tmp_path):
    rows = [(code, entry, -280.0, entry % 5, 28 + code, entry == table.HIGH_END and code < 7, 0.1)
            for code in table.CODES for entry in (*table.TRIALS, table.LOW_END, table.HIGH_END)]
    own = {"tt": {code: -280.0 for code in table.CODES}}
    errors = {"tt": {code: 0.0 for code in table.CODES}}
    path = tmp_path / "targets.svh"
    path.write_text(table.header_text(rows, own, errors, {code: 0.0 for code in table.CODES}, ("tt",)))
    pairs = table.read_header(path)
    assert pairs == {(row[0], row[1]): (row[3], row[4], row[5]) for row in rows}


def test_read_header_refuses_a_missing_or_doubled_entry(tmp_path):
    text = table.OUTPUT.read_text()
    line = next(line for line in text.splitlines() if "{3'd2, 5'd7}" in line)
    path = tmp_path / "targets.svh"
    path.write_text(text.replace(line + "\n", ""))
    with pytest.raises(table.TableError, match="lacks 1"):
        table.read_header(path)
    path.write_text(text.replace(line, line + "\n" + line))
    with pytest.raises(table.TableError, match="twice"):
        table.read_header(path)


# INPUTS

def test_load_refuses_a_missing_corner(tmp_path):
    with pytest.raises(table.TableError):
        table.load(tmp_path, ("tt",))


def test_load_refuses_a_garbled_table(tmp_path):
    folder = tmp_path / "tt" / "spec" / "trim" / "tt"
    folder.mkdir(parents=True)
    for code in table.CODES:
        (folder / f"trimmed_c{code}.txt").write_text("1e5 1.0\n2e5 0.9 -0.1\n")
    with pytest.raises(spice.NgspiceError):
        table.load(tmp_path, ("tt",))


def test_middle_refuses_no_values():
    with pytest.raises(table.TableError):
        table.middle([])


def test_read_middles_reads_the_header_comment(tmp_path):
    middles = table.read_middles()
    assert sorted(middles) == list(table.CODES)
    assert all(-320.0 < value < -270.0 for value in middles.values())
    path = tmp_path / "targets.svh"
    path.write_text("\n".join(line for line in table.OUTPUT.read_text().splitlines() if not line.startswith("//     10 ")))
    with pytest.raises(table.TableError):
        table.read_middles(path)
