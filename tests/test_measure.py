import numpy as np
import pytest
from scipy import optimize, signal

from tatrim.measure import (
    MeasurementError,
    attenuation_db,
    crossings,
    edge_delays,
    drift,
    f3db,
    im3_dbc,
    integrated_noise,
    middlebrook,
    p1db,
    phase_margin,
    settling_time,
    spectrum_dbc,
    tone_amplitude,
    wrong_levels,
)

THREE_DB = 10 ** 0.3 - 1  # |H|^2 = 1 / (1 + x) at exactly -3 dB


def first_order_f3db(cutoff, first_point):
    """-3 dB of a first-order pole against its gain at the sweep's first point."""
    return cutoff * (10 ** 0.3 * (1 + (first_point / cutoff) ** 2) - 1) ** 0.5


def butterworth(freq, cutoff, order, dc_gain=1.0):
    b, a = signal.butter(order, 2 * np.pi * cutoff, analog=True)
    _, response = signal.freqs(b, a, worN=2 * np.pi * freq)
    return dc_gain * response


@pytest.fixture
def sweep():
    return np.geomspace(1e4, 1e9, 2001)


# F3DB

def test_f3db_first_order(sweep):
    cutoff = 7e6
    gain = 1 / (1 + 1j * sweep / cutoff)
    assert f3db(sweep, gain) == pytest.approx(first_order_f3db(cutoff, sweep[0]), rel=1e-5)


@pytest.mark.parametrize("cutoff", [5e6, 8e6, 10e6])
def test_f3db_sixth_order_butterworth(sweep, cutoff):
    gain = butterworth(sweep, cutoff, 6)
    assert f3db(sweep, gain) == pytest.approx(cutoff * THREE_DB ** (1 / 12), rel=1e-4)


@pytest.mark.parametrize("cutoff", [5e6, 7.3e6, 10e6])
@pytest.mark.parametrize("offset", [0.0, 0.3, 0.7])
def test_f3db_sixth_order_at_40_points_a_decade(cutoff, offset):
    # the sweep of the trim bench: a straight line of dB between these points reads up to 0.3 % low
    freq = 10 ** np.arange(5 + offset / 40, 8, 1 / 40)
    gain = butterworth(freq, cutoff, 6)
    assert f3db(freq, gain) == pytest.approx(cutoff * THREE_DB ** (1 / 12), rel=5e-4)


def test_f3db_magnitude_and_gain_scale(sweep):
    gain = butterworth(sweep, 6e6, 6, dc_gain=4.0)
    expected = 6e6 * THREE_DB ** (1 / 12)
    assert f3db(sweep, gain) == pytest.approx(expected, rel=1e-4)
    assert f3db(sweep, np.abs(gain)) == pytest.approx(expected, rel=1e-4)


def test_f3db_takes_first_crossing(sweep):
    gain = 1 / (1 + 1j * sweep / 1e6) + 0.9 * np.exp(-((np.log10(sweep) - 8) ** 2) / 0.01)
    assert f3db(sweep, gain) == pytest.approx(first_order_f3db(1e6, sweep[0]), rel=1e-5)


def test_f3db_never_crosses():
    freq = np.geomspace(1e4, 1e6, 201)
    with pytest.raises(MeasurementError):
        f3db(freq, butterworth(freq, 7e6, 6))


@pytest.mark.parametrize(
    "freq, gain",
    [
        ([1e3, 1e4, 1e5], [1.0, np.nan, 0.1]),
        ([1e3, 1e4, 1e5], [1.0, 0.5]),
        ([1e3], [1.0]),
        ([], []),
        ([1e3, 1e5, 1e4], [1.0, 0.5, 0.1]),
        ([1e3, 1e3, 1e4], [1.0, 0.5, 0.1]),
        ([[1e3, 1e4], [1e5, 1e6]], [[1.0, 0.5], [0.2, 0.1]]),
        ([1e3, 1e4, 1e5], ["1", "0.5", "0.1"]),
        ([0.0, 1e4, 1e5], [1.0, 0.5, 0.1]),
    ],
)
def test_f3db_rejects_bad_input(freq, gain):
    with pytest.raises(MeasurementError):
        f3db(freq, gain)


# ATTENUATION

def test_attenuation_sixth_order(sweep):
    gain = butterworth(sweep, 5e6, 6, dc_gain=2.0)
    assert attenuation_db(sweep, gain, 10e6) == pytest.approx(10 * np.log10(1 + 2 ** 12), abs=0.01)
    assert attenuation_db(sweep, gain, 5e6) == pytest.approx(10 * np.log10(2), abs=0.01)
    assert attenuation_db(sweep, gain, 1e5) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("f", [1e3, 2e9, np.nan, np.inf, None, "1e6"])
def test_attenuation_rejects_bad_frequency(sweep, f):
    with pytest.raises(MeasurementError):
        attenuation_db(sweep, butterworth(sweep, 5e6, 6), f)


# TONES AND IM3

DT = 1e-9
COUNT = 2000  # 2 us record


def record(components):
    time = np.arange(COUNT) * DT
    return sum(amplitude * np.cos(2 * np.pi * f * time + 0.3 * f / 1e6) for f, amplitude in components)


def test_tone_amplitude():
    v = 0.05 + record([(1e6, 0.3), (3e6, 0.1)])
    assert tone_amplitude(v, DT, 1e6) == pytest.approx(0.3, rel=1e-9)
    assert tone_amplitude(v, DT, 3e6) == pytest.approx(0.1, rel=1e-9)
    assert tone_amplitude(v, DT, 2e6) < 1e-12


@pytest.mark.parametrize("f", [1.1e6, 0.2e6, 500e6, 600e6, 0.0, -1e6, np.nan])
def test_tone_amplitude_rejects_bad_tone(f):
    with pytest.raises(MeasurementError):
        tone_amplitude(record([(1e6, 0.3)]), DT, f)


def test_tone_amplitude_rejects_bad_record():
    v = record([(1e6, 0.3)])
    v[10] = np.nan
    with pytest.raises(MeasurementError):
        tone_amplitude(v, DT, 1e6)
    with pytest.raises(MeasurementError):
        tone_amplitude(record([(1e6, 0.3)]), 0.0, 1e6)


def test_im3_linear_record():
    v = record([(9e6, 1.0), (10e6, 0.5)])
    assert im3_dbc(v, DT, 9e6, 10e6) < -100


@pytest.mark.parametrize("tones", [(1.0, 0.5), (0.5, 1.0)])
@pytest.mark.parametrize("products", [(-50, -56), (-56, -50)])
def test_im3_planted_product(tones, products):
    smaller = min(tones)
    components = [(9e6, tones[0]), (10e6, tones[1])]
    components += [(f, smaller * 10 ** (level / 20)) for f, level in zip((8e6, 11e6), products)]
    assert im3_dbc(record(components), DT, 9e6, 10e6) == pytest.approx(-50, abs=0.1)


def test_im3_incoherent_record():
    v = record([(9.1e6, 1.0), (10e6, 1.0)])
    with pytest.raises(MeasurementError):
        im3_dbc(v, DT, 9.1e6, 10e6)


@pytest.mark.parametrize("f1, f2", [(9e6, 9e6), (4e6, 10e6), (10e6, 4e6)])
def test_im3_rejects_tone_plan(f1, f2):
    with pytest.raises(MeasurementError):
        im3_dbc(record([(f1, 1.0), (f2, 1.0)]), DT, f1, f2)


def test_im3_missing_tone():
    with pytest.raises(MeasurementError):
        im3_dbc(record([(9e6, 1.0)]) * 0, DT, 9e6, 10e6)


# SPECTRUM

def test_spectrum_levels():
    freq, level = spectrum_dbc(0.05 + record([(1e6, 0.3), (3e6, 0.1)]), DT, 1e6)
    assert freq.size == COUNT // 2 + 1
    assert freq[1] == pytest.approx(1 / (COUNT * DT), rel=1e-12)
    assert freq[-1] == pytest.approx(1 / (2 * DT), rel=1e-12)
    reading = dict(zip(np.round(freq / 1e5).astype(int), level))
    assert reading[10] == pytest.approx(0, abs=1e-9)
    assert reading[30] == pytest.approx(20 * np.log10(1 / 3), abs=1e-6)
    assert reading[0] == pytest.approx(20 * np.log10(1 / 6), abs=1e-6)
    assert reading[20] < -250


def test_spectrum_nyquist_bin():
    v = 0.2 * np.cos(np.pi * np.arange(COUNT))
    _, level = spectrum_dbc(v + record([(1e6, 0.4)]), DT, 1e6)
    assert level[-1] == pytest.approx(20 * np.log10(0.5), abs=1e-6)


def test_spectrum_agrees_with_im3():
    components = [(9e6, 1.0), (10e6, 0.5), (8e6, 0.5 * 10 ** (-56 / 20)), (11e6, 0.5 * 10 ** (-50 / 20))]
    v = record(components)
    freq, level = spectrum_dbc(v, DT, 10e6)
    assert level[np.argmin(np.abs(freq - 11e6))] == pytest.approx(im3_dbc(v, DT, 9e6, 10e6), abs=1e-6)
    assert level[np.argmin(np.abs(freq - 9e6))] == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_spectrum_rejects():
    v = record([(1e6, 0.3)])
    with pytest.raises(MeasurementError):
        spectrum_dbc(v, DT, 1.1e6)
    with pytest.raises(MeasurementError):
        spectrum_dbc(v, DT, 500e6)
    with pytest.raises(MeasurementError):
        spectrum_dbc(v * 0, DT, 1e6)
    with pytest.raises(MeasurementError):
        spectrum_dbc(v.reshape(2, -1), DT, 1e6)
    with pytest.raises(MeasurementError):
        spectrum_dbc(v.astype(str), DT, 1e6)
    v[10] = np.inf
    with pytest.raises(MeasurementError):
        spectrum_dbc(v, DT, 1e6)


# NOISE

def test_noise_white():
    freq = np.geomspace(1, 1e9, 500)
    density = np.full(freq.size, 10e-9)
    assert integrated_noise(freq, density, 1e3, 1e7) == pytest.approx(10e-9 * np.sqrt(1e7 - 1e3), rel=1e-9)


def test_noise_white_on_uneven_grid():
    generator = np.random.default_rng(7)
    freq = np.sort(generator.uniform(1e3, 1e8, 300))
    density = np.full(freq.size, 4e-9)
    band = (freq[5] + 1.0, freq[-5] - 1.0)
    expected = 4e-9 * np.sqrt(band[1] - band[0])
    assert integrated_noise(freq, density, *band) == pytest.approx(expected, rel=1e-9)


def test_noise_rising_density():
    freq = np.geomspace(1e3, 1e8, 400)
    slope = 1e-24  # V^2/Hz per Hz
    density = np.sqrt(slope * freq)
    expected = np.sqrt(slope * (2e7 ** 2 - 3e4 ** 2) / 2)
    assert integrated_noise(freq, density, 3e4, 2e7) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("band", [(10.0, 1e6), (1e3, 1e9), (1e6, 1e6), (1e6, 1e5), (np.nan, 1e6)])
def test_noise_rejects_band(band):
    freq = np.geomspace(1e2, 1e8, 100)
    with pytest.raises(MeasurementError):
        integrated_noise(freq, np.full(freq.size, 1e-9), *band)


@pytest.mark.parametrize("bad", [np.nan, 0.0, -1e-9, np.inf])
def test_noise_rejects_density(bad):
    freq = np.geomspace(1e2, 1e8, 100)
    density = np.full(freq.size, 1e-9)
    density[50] = bad
    with pytest.raises(MeasurementError):
        integrated_noise(freq, density, 1e3, 1e7)


# LOOP GAIN

def injection_ratios(loop, ratio):
    # ratio is Zsource / Zload at the injection point
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    return tv, ti


def test_middlebrook_recovers_loop():
    freq = np.geomspace(1e3, 1e9, 50)
    loop = 1e3 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / 5e7))
    ratio = 0.2 * (1 + 1j * freq / 1e6)
    tv, ti = injection_ratios(loop, ratio)
    assert np.allclose(middlebrook(tv, ti), loop, rtol=1e-9)
    assert not np.allclose(tv, loop, rtol=1e-3)


def test_middlebrook_scalar():
    tv, ti = injection_ratios(-3.0 + 4.0j, 0.5)
    assert middlebrook(tv, ti) == pytest.approx(-3.0 + 4.0j)


@pytest.mark.parametrize("tv, ti", [([1, 2, 3], [1, 2]), ([1, np.nan], [1, 2]), ([-1.0], [-1.0]), ([], [])])
def test_middlebrook_rejects(tv, ti):
    with pytest.raises(MeasurementError):
        middlebrook(tv, ti)


def two_pole(freq, sign=1.0):
    return sign * 1e3 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / 5e6))


def two_pole_expected():
    unity = optimize.brentq(lambda f: abs(two_pole(f)) - 1, 1e5, 1e9, xtol=1e-3)
    margin = 180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / 5e6))
    return unity, margin


def test_phase_margin_integrator(sweep):
    loop = 2e6 / (1j * sweep)
    unity, margin = phase_margin(sweep, loop)
    assert unity == pytest.approx(2e6, rel=1e-4)
    assert margin == pytest.approx(90, abs=0.01)


def test_phase_margin_flipped_integrator(sweep):
    unity, margin = phase_margin(sweep, -2e6 / (1j * sweep))
    assert unity == pytest.approx(2e6, rel=1e-4)
    assert margin == pytest.approx(270, abs=0.01)


def test_phase_margin_two_pole(sweep):
    unity, margin = phase_margin(sweep, two_pole(sweep))
    expected_unity, expected_margin = two_pole_expected()
    assert 30 < expected_margin < 60
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.05)


def test_phase_margin_flipped_two_pole(sweep):
    _, margin = phase_margin(sweep, two_pole(sweep, sign=-1.0))
    _, expected_margin = two_pole_expected()
    assert margin == pytest.approx(expected_margin + 180, abs=0.05)


def two_crossing_loop(freq, phases):
    # |T| falls through 1 at 10^(13/3) and 10^(22/3) Hz, with one rise between
    position = np.log10(freq)
    level = np.interp(position, [3, 5, 6, 7, 8, 9], [40, -20, -20, 20, -40, -40])
    phase = np.interp(position, [3, 6.25, 6.75, 9], [phases[0], phases[0], phases[1], phases[1]])
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, expected", [((-120, -150), 22 / 3), ((-150, -120), 13 / 3)])
def test_phase_margin_worst_crossing(phases, expected):
    freq = np.geomspace(1e3, 1e9, 601)
    unity, margin = phase_margin(freq, two_crossing_loop(freq, phases))
    assert unity == pytest.approx(10 ** expected, rel=1e-6)
    assert margin == pytest.approx(30, abs=1e-6)


def test_phase_margin_unwraps_past_minus_180():
    freq = np.geomspace(1e3, 1e9, 601)
    loop = 1e6 * np.exp(-1j * np.radians(100 * np.log10(freq / 1e3))) / (freq / 1e3) ** 2
    unity, margin = phase_margin(freq, loop)
    assert unity == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx(-120, abs=1e-6)


def test_phase_margin_starts_below_unity(sweep):
    with pytest.raises(MeasurementError):
        phase_margin(sweep, 0.5 / (1 + 1j * sweep / 1e6))


def test_phase_margin_never_crosses():
    freq = np.geomspace(1e3, 1e5, 101)
    with pytest.raises(MeasurementError):
        phase_margin(freq, two_pole(freq))


def test_phase_margin_rejects_nan(sweep):
    loop = two_pole(sweep)
    loop[100] = np.nan
    with pytest.raises(MeasurementError):
        phase_margin(sweep, loop)


# SETTLING

@pytest.fixture
def time():
    return np.linspace(0, 3e-6, 30001)


def first_order_step(time, start, tau, initial, final):
    elapsed = np.clip(time - start, 0, None)
    return final + (initial - final) * np.exp(-elapsed / tau)


@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.0, 0.0), (1.4, 0.9)])
def test_settling_first_order(time, initial, final):
    step = abs(final - initial)
    v = first_order_step(time, 1e-6, 100e-9, initial, final)
    assert settling_time(time, v, final, 0.01 * step, 1e-6) == pytest.approx(100e-9 * np.log(100), rel=1e-4)
    assert settling_time(time, v, final, 0.001 * step, 1e-6) == pytest.approx(100e-9 * np.log(1000), rel=1e-4)
    assert settling_time(time, v, final, 0.01 * step, 0.5e-6) == pytest.approx(0.5e-6 + 100e-9 * np.log(100), rel=1e-4)


def test_settling_last_entry_counts():
    time = np.linspace(0, 1e-6, 1001)
    v = np.interp(time, [0, 100e-9, 200e-9, 250e-9, 300e-9, 1e-6], [0, 1, 1, 1.1, 1, 1])
    assert settling_time(time, v, 1.0, 0.02, 0.0) == pytest.approx(290e-9, rel=1e-9)


def test_settling_already_inside(time):
    v = first_order_step(time, 0.0, 100e-9, 0.0, 1.0)
    assert settling_time(time, v, 1.0, 0.01, 2e-6) == 0.0


def test_settling_rejects(time):
    v = first_order_step(time, 1e-6, 1e-6, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        settling_time(time, v, 1.0, 0.01, 1e-6)
    v = first_order_step(time, 1e-6, 100e-9, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        settling_time(time, v, 1.0, 0.01, 4e-6)
    with pytest.raises(MeasurementError):
        settling_time(time, v, 1.0, 0.0, 1e-6)
    with pytest.raises(MeasurementError):
        settling_time(time[:-1], v, 1.0, 0.01, 1e-6)
    v[500] = np.nan
    with pytest.raises(MeasurementError):
        settling_time(time, v, 1.0, 0.01, 1e-6)


# COMPRESSION

def test_p1db_tanh():
    amplitude_in = np.geomspace(1e-3, 3, 400)
    amplitude_out = 4 * np.tanh(amplitude_in)
    expected = optimize.brentq(lambda x: np.tanh(x) / x - 10 ** (-1 / 20), 0.1, 2)
    assert p1db(amplitude_in, amplitude_out) == pytest.approx(expected, rel=2e-3)
    assert p1db(amplitude_in / 10, amplitude_out) == pytest.approx(expected / 10, rel=2e-3)


def test_p1db_rejects():
    amplitude_in = np.geomspace(1e-3, 3, 50)
    with pytest.raises(MeasurementError):
        p1db(amplitude_in, 4 * amplitude_in)
    with pytest.raises(MeasurementError):
        p1db(amplitude_in[::-1], np.tanh(amplitude_in[::-1]))
    with pytest.raises(MeasurementError):
        p1db(amplitude_in, np.tanh(amplitude_in)[:-1])
    with pytest.raises(MeasurementError):
        p1db(amplitude_in, np.tanh(amplitude_in) - np.tanh(amplitude_in[0]))
    output = np.tanh(amplitude_in)
    output[3] = np.inf
    with pytest.raises(MeasurementError):
        p1db(amplitude_in, output)


# DRIFT

def test_drift_known_answer():
    held = {5: -1.5, 8: -2.0, 10: 0.75}
    reference = {10: 0.25, 5: 0.5, 8: -1.0}
    assert drift(held, reference) == pytest.approx({5: -2.0, 8: -1.0, 10: 0.5})


def test_drift_sign_follows_the_held_temperature():
    assert drift({5: 1.0}, {5: 3.0})[5] == pytest.approx(-2.0)
    assert drift({5: 3.0}, {5: 1.0})[5] == pytest.approx(2.0)


@pytest.mark.parametrize("held, reference", [
    ({5: 1.0, 8: 1.0}, {5: 1.0, 10: 1.0}),
    ({5: 1.0}, {}),
    ({5: "1.0"}, {5: 1.0}),
    ({5: float("nan")}, {5: 1.0}),
    ([1.0], {5: 1.0}),
])
def test_drift_refuses_missing_or_garbled_errors(held, reference):
    with pytest.raises(MeasurementError):
        drift(held, reference)


# LOGIC EDGES

def test_crossings_of_a_triangle():
    t = np.linspace(0.0, 4.0, 401)
    v = np.abs(((t + 1.0) % 2.0) - 1.0)  # 0 at t = 0, 2, 4 and 1 at t = 1, 3
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.0, 1.0])
    assert crossings(t, v, 0.3, "rise") == pytest.approx([1.3])
    assert crossings(t, v, 0.3, "fall").size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
])
def test_crossings_refuse_bad_records(t, v, edge):
    with pytest.raises(MeasurementError):
        crossings(t, v, 0.5, edge)


def test_edge_delays_known_answer():
    source = np.array([1.0, 3.0, 5.0])
    delayed = np.array([1.25, 3.5, 5.125, 9.0])
    assert edge_delays(source, delayed, 1.0) == pytest.approx([0.25, 0.5, 0.125])


def test_edge_delays_keep_their_sign_and_order():
    early = edge_delays([0.0, 10.0], [2.0, 11.0], 5.0)
    late = edge_delays([0.0, 10.0], [1.0, 12.0], 5.0)
    assert early == pytest.approx([2.0, 1.0])
    assert late == pytest.approx([1.0, 2.0])


@pytest.mark.parametrize("source, delayed", [
    ([1.0, 3.0], [1.5]),
    ([1.0, 3.0], [1.5, 30.0]),
    ([1.0, 1.2], [1.5, 3.0]),
    ([], [1.0]),
    ([1.0], [np.nan]),
])
def test_edge_delays_refuse_missing_edges(source, delayed):
    with pytest.raises(MeasurementError):
        edge_delays(source, delayed, 1.0)


def test_wrong_levels_counts_each_miss():
    values = np.array([1.79, 0.01, 0.9, 0.02, 1.5])
    expected = np.array([1, 0, 1, 1, 1])
    assert wrong_levels(values, expected, 1.8) == 2
    assert wrong_levels(values[::-1], expected[::-1], 1.8) == 2
    assert wrong_levels([1.7, 0.1], [1, 0], 1.8) == 0


@pytest.mark.parametrize("values, expected", [
    ([1.0, 0.0], [1]),
    ([1.0], [2]),
    ([np.nan], [1]),
])
def test_wrong_levels_refuse_garbled_input(values, expected):
    with pytest.raises(MeasurementError):
        wrong_levels(values, expected, 1.8)
