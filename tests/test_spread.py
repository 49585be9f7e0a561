import copy

import numpy as np
import pytest

from tatrim import fit
from tools import spread, target_table

LAW = dict(beta=2.7e-4, vt0=0.533, theta=0.23, knee=0.055)


def test_parabola_through_three_points():
    assert spread.through(-1, 3.0, 5.0, 11.0) == pytest.approx(3.0)
    assert spread.through(0, 3.0, 5.0, 11.0) == pytest.approx(5.0)
    assert spread.through(1, 3.0, 5.0, 11.0) == pytest.approx(11.0)
    # 5 + 4 x + 2 x^2
    assert spread.through(0.5, 3.0, 5.0, 11.0) == pytest.approx(7.5)


def corner_params(scale):
    gate = np.arange(0.8, 1.8001, 0.005)
    section = {"c1": 28e-12, "c2": 1.75e-12, "ci": 3e-14, "cx": 2.5e-13, "cs": 4e-12, "co": 4e-13,
               "cg": 1.55e-14, "a0": 680.0, "fp": 1.2e6, "rout": 104.0, "vos_cm": -2.3e-3}
    return {
        "unit": dict(LAW),
        "loop": {"rtap0": 1220.0 * scale, "rtap_step": 47.5 * scale, "share": 0.18 / scale,
                 "d0": -7e-4, "d1": 1.2e-4, "d2": -1.4e-5},
        "sections": {name: {key: value * (scale if key in ("c1", "c2", "a0") else 1) for key, value in section.items()}
                     for name in ("q193", "q071", "q052")},
        "gate_sweep": {"gate": gate.tolist(),
                       "conductance": (scale * fit.law_conductance(gate - 0.5, **LAW)).tolist()},
        "loop_codes_dropped": [],
    }


@pytest.fixture
def params():
    table = {}
    for point, scale in (("ff_typ", 1.2), ("tt_typ", 1.0), ("ss_typ", 0.8), ("tt_low", 0.9), ("tt_high", 1.1)):
        for supply in spread.SUPPLIES:
            for temperature in spread.TEMPERATURES:
                table[point, supply, temperature] = copy.deepcopy(corner_params(scale))
    return table


def test_typical_part_takes_typical_parameters(params):
    part = spread.sample_params(params, "nv", 27, 0.0, 0.0, 0.0)
    assert part["loop"]["rtap0"] == pytest.approx(1220.0)
    assert part["sections"]["q193"]["c1"] == pytest.approx(28e-12)
    assert part["unit"]["beta"] == pytest.approx(LAW["beta"], rel=1e-4)


def test_each_axis_moves_its_own_parameters(params):
    # fast transistors scale the law and the amplifier, low resistors the tap line, low capacitors C1 and C2
    fast = spread.sample_params(params, "nv", 27, -1.0, 0.0, 0.0)
    assert fast["unit"]["beta"] == pytest.approx(1.2 * LAW["beta"], rel=1e-4)
    assert fast["sections"]["q071"]["a0"] == pytest.approx(1.2 * 680.0)
    low_r = spread.sample_params(params, "nv", 27, 0.0, -1.0, 0.0)
    assert low_r["loop"]["rtap0"] == pytest.approx(0.9 * 1220.0)
    assert low_r["loop"]["share"] == pytest.approx(0.2)
    assert low_r["sections"]["q071"]["c1"] == pytest.approx(28e-12)
    high_c = spread.sample_params(params, "nv", 27, 0.0, 0.0, 1.0)
    assert high_c["sections"]["q052"]["c2"] == pytest.approx(1.1 * 1.75e-12)
    assert high_c["loop"]["rtap0"] == pytest.approx(1220.0)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(spread.SpreadError, match="did not finish"):
        spread.load(tmp_path)


# SELF-TRIM

LIMIT_LOW, LIMIT_HIGH = -1.5, 16.0


def part_at(position):
    """A part whose ideal continuous code is position: it lags a trial's entry below k - 0.5."""
    def lags(trial, entry):
        if entry == target_table.LOW_END:
            return position < LIMIT_LOW
        if entry == target_table.HIGH_END:
            return position < LIMIT_HIGH
        return position < trial - 0.5
    return lags


@pytest.mark.parametrize("position, code, visited", [
    (9.7, 10, [8, 12, 10, 11]),
    (7.4, 7, [8, 4, 6, 7]),
    (7.6, 8, [8, 12, 10, 9]),
    (0.6, 1, [8, 4, 2, 1]),
    (14.6, 15, [8, 12, 14, 15, 15]),
    (0.4, 0, [8, 4, 2, 1, 0]),
])
def test_search_visits_the_controllers_trials(position, code, visited):
    reached, err, trials = spread.search(part_at(position))
    assert (reached, err, trials) == (code, False, visited)


@pytest.mark.parametrize("position, code, err", [(15.9, 15, False), (16.1, 15, True), (-1.4, 0, False), (-1.6, 0, True)])
def test_search_raises_err_only_beyond_an_end_threshold(position, code, err):
    assert spread.search(part_at(position))[:2] == (code, err)


def test_search_reaches_the_nearest_code_everywhere():
    for position in np.linspace(-0.49, 14.49, 301):
        assert spread.search(part_at(position))[0] == round(position)


def test_selftrim_runs_each_visited_trial_once_and_compares_against_the_table(monkeypatch, tmp_path):
    # the model's phase at the tone falls by 1 degree a trial code from -282 at code 0
    freq = np.geomspace(1e5, 1e8, 121)
    runs = []

    def sweep(folder, osdi_files, cards, name, macros, vdd):
        (tag, channel, trial), = macros
        runs.append((channel, trial))
        phase = np.radians(-282.0 - trial) * (np.log10(freq) - 5) / 2
        return {tag: (freq, np.exp(1j * phase))}, {tag: 0.9}

    monkeypatch.setattr(spread.model, "model_sweep", sweep)
    pairs = {(10, entry): (0, 32, False) for entry in range(18)}
    for trial in range(16):
        pairs[10, trial] = (1, 2, False) if trial < 6 else (0, 32, False)      # -315 below code 6
    pairs[10, target_table.HIGH_END] = (0, 32, False)
    code, err, visited, phases = spread.selftrim(tmp_path, [], "", "self27c", 1.8, pairs)
    # every trial from 6 up lags -270, every one below leads -315
    assert (code, err, visited) == (5, False, [8, 4, 6, 5])
    assert runs == [(10, trial) for trial in visited]
    assert phases[4] == pytest.approx(-286.0, abs=1e-6)

    # every trial lags -270, and code 0 leads the low end's -315
    runs.clear()
    pairs = {(10, entry): (0, 32, False) for entry in range(18)}
    pairs[10, target_table.LOW_END] = (1, 2, False)
    code, err, visited, _ = spread.selftrim(tmp_path, [], "", "self27c", 1.8, pairs)
    assert (code, err, visited) == (0, False, [8, 4, 2, 1, 0])
    assert len(runs) == 5


def test_selftrim_reuses_the_trial_15_run_at_the_high_end(monkeypatch, tmp_path):
    freq = np.geomspace(1e5, 1e8, 121)
    runs = []

    def sweep(folder, osdi_files, cards, name, macros, vdd):
        (tag, channel, trial), = macros
        runs.append(trial)
        phase = np.radians(-265.0) * (np.log10(freq) - 5) / 2
        return {tag: (freq, np.exp(1j * phase))}, {tag: 0.9}

    monkeypatch.setattr(spread.model, "model_sweep", sweep)
    pairs = {(10, entry): (4, 32, False) for entry in range(18)}
    pairs[10, target_table.HIGH_END] = (2, 32, True)                         # -266.19, inverted LO
    code, err, visited, _ = spread.selftrim(tmp_path, [], "", "self0c", 1.8, pairs)
    assert (code, err, visited) == (15, True, [8, 12, 14, 15, 15])
    assert runs == [8, 12, 14, 15]


def selftrimmed(supply, worst_by_temperature):
    return {"supply": supply, "selftrim": {temperature: {"code": 7, "err": False, "errors": {5: -value, 10: value / 2}}
                                           for temperature, value in zip(spread.TEMPERATURES, worst_by_temperature)}}


def test_selftrim_share_counts_every_code_after_each_self_trim():
    parts = [selftrimmed("nv", (1.0, 2.0, 3.0)), selftrimmed("nv", (1.0, 6.0, 2.0)), selftrimmed("lv", (11.0, 1.0, 1.0))]
    assert spread.selftrim_worst(parts[1]) == pytest.approx(6.0)
    assert spread.selftrim_share(parts, 5) == pytest.approx(1 / 3)
    assert spread.selftrim_share(parts, 10) == pytest.approx(2 / 3)
    assert spread.selftrim_share(parts, 5, (27,)) == pytest.approx(2 / 3)
    assert spread.selftrim_share(parts, 5, (0, 85)) == pytest.approx(2 / 3)
    with pytest.raises(spread.SpreadError):
        spread.selftrim_share([], 5)
