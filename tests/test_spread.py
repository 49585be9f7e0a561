import copy

import numpy as np
import pytest

from tatrim import fit
from tools import spread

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
