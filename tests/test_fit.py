import numpy as np
import pytest

from tatrim import fit
from tatrim.fit import FitError

VCM = 0.5
LAW = dict(beta=2.7e-4, vt0=0.533, theta=0.23, knee=0.055)


def gate_sweep(**law):
    gate = np.arange(0.8, 1.8001, 0.005)
    return gate, fit.law_conductance(gate - VCM, **(LAW | law))


def single_pole(freq, a0, fp, rout, load):
    unloaded = a0 / (1 + 1j * freq / fp)
    return unloaded, unloaded * load / (load + rout)


# TRIODE UNIT

@pytest.mark.parametrize("law", [LAW, dict(beta=1.9e-4, vt0=0.61, theta=0.35, knee=0.045)])
def test_unit_law_recovered(law):
    result = fit.unit_law(*gate_sweep(**law), VCM)
    for key, value in law.items():
        assert getattr(result, key) == pytest.approx(value, rel=1e-4)
    assert result.worst_error_pct < 1e-4


def test_unit_law_follows_vcm():
    gate, conductance = gate_sweep()
    result = fit.unit_law(gate + 0.1, conductance, VCM + 0.1)
    assert result.vt0 == pytest.approx(LAW["vt0"], rel=1e-4)
    assert result.conductance(1.4, VCM + 0.1) == pytest.approx(fit.law_conductance(1.3 - VCM, **LAW), rel=1e-6)


def test_unit_law_rejects_other_shapes():
    gate, _ = gate_sweep()
    # a square law is no triode resistor
    with pytest.raises(FitError, match="misses"):
        fit.unit_law(gate, 1e-4 * np.maximum(gate - 1.0, 1e-3) ** 2 + 1e-4 * (gate > 1.5), VCM)


@pytest.mark.parametrize(
    "mangle, message",
    [
        (lambda g, c: (g[:5], c[:5]), "at least 8"),
        (lambda g, c: (g, c[:-1]), "voltages but"),
        (lambda g, c: (g, np.where(g > 1.3, np.nan, c)), "nan"),
        (lambda g, c: (g[::-1], c[::-1]), "rise strictly"),
        (lambda g, c: (g, -c), "positive"),
        (lambda g, c: (g - 1.0, c), "fewer than 8"),
        (lambda g, c: (g, ["x"] * len(c)), "numeric"),
    ],
)
def test_unit_law_refuses_bad_sweeps(mangle, message):
    with pytest.raises(FitError, match=message):
        fit.unit_law(*mangle(*gate_sweep()), VCM)


# AMPLIFIER

@pytest.mark.parametrize("a0, fp, rout", [(680.0, 1.16e6, 104.0), (120.0, 4e6, 850.0)])
def test_single_pole_amplifier_recovered(a0, fp, rout):
    freq = np.geomspace(1e5, 1e9, 241)
    unloaded, loaded = single_pole(freq, a0, fp, rout, 730.0)
    result = fit.amplifier(freq, unloaded, loaded, 730.0, 10e6)
    assert result.a0 == pytest.approx(a0, rel=1e-3)
    assert result.fp == pytest.approx(fp, rel=1e-3)
    assert result.rout == pytest.approx(rout, rel=1e-3)
    assert result.loaded_gain == pytest.approx(a0 * 730 / (730 + rout), rel=1e-6)


def test_amplifier_load_order_matters():
    # loaded and unloaded swapped would give a negative output resistance
    freq = np.geomspace(1e5, 1e9, 241)
    unloaded, loaded = single_pole(freq, 680.0, 1.16e6, 104.0, 730.0)
    with pytest.raises(FitError, match="describe an amplifier"):
        fit.amplifier(freq, loaded, unloaded, 730.0, 10e6)


@pytest.mark.parametrize(
    "mangle, message",
    [
        (lambda f, u, l: (f[:1], u[:1], l[:1]), "at least 2"),
        (lambda f, u, l: (f, u, l[:-1]), "points but"),
        (lambda f, u, l: (f, np.where(f > 1e7, np.nan, u), l), "nan"),
        (lambda f, u, l: (f[::-1], u[::-1], l[::-1]), "increasing"),
        (lambda f, u, l: (f[f > 1e6], u[f > 1e6], l[f > 1e6]), "two decades"),
        (lambda f, u, l: (f[f < 5e6], u[f < 5e6], l[f < 5e6]), "outside the sweep"),
        (lambda f, u, l: (f, u / 1e4, l / 1e4), "describe an amplifier"),
    ],
)
def test_amplifier_refuses_bad_responses(mangle, message):
    freq = np.geomspace(1e5, 1e9, 241)
    unloaded, loaded = single_pole(freq, 680.0, 1.16e6, 104.0, 730.0)
    with pytest.raises(FitError, match=message):
        fit.amplifier(*mangle(freq, unloaded, loaded), 730.0, 10e6)


# TUNING LOOP

def test_loop_recovered_and_settles():
    codes = [0, 5, 10, 15]
    replica = [1220.0 + 47.5 * code for code in codes]
    difference = [100 * (-7e-4 + 1.2e-4 * code - 1.4e-5 * code ** 2) for code in codes]
    loop = fit.loop(codes, replica, difference)
    assert loop.rtap0 == pytest.approx(1220.0, rel=1e-9)
    assert loop.rtap_step == pytest.approx(47.5, rel=1e-9)
    assert (loop.d0, loop.d1, loop.d2) == pytest.approx((-7e-4, 1.2e-4, -1.4e-5), rel=1e-6)

    # ten units of the law meet the tap's conductance at the settled gate voltage
    law = fit.UnitLaw(**LAW, worst_error_pct=0.0)
    for code in (0, 7, 15):
        gate = fit.settled_vtune(law, loop, code, VCM)
        tap = 1220.0 + 47.5 * code
        shift = -7e-4 + 1.2e-4 * code - 1.4e-5 * code ** 2
        assert 10 * law.conductance(gate, VCM) * (1 + shift) * tap == pytest.approx(1.0, rel=1e-9)
    assert fit.settled_vtune(law, loop, 0, VCM) > fit.settled_vtune(law, loop, 15, VCM)


def test_loop_share_moves_the_line_and_keeps_the_gate():
    codes = [0, 5, 10, 15]
    replica = [1220.0 + 47.5 * code for code in codes]
    difference = [0.0] * 4
    alone = fit.loop(codes, replica, difference)
    shared = fit.loop(codes, replica, difference, share=0.2)
    assert (shared.rtap0, shared.rtap_step, shared.share) == pytest.approx((976.0, 38.0, 0.2), rel=1e-9)
    law = fit.UnitLaw(**LAW, worst_error_pct=0.0)
    for code in (0, 15):
        assert fit.settled_vtune(law, shared, code, VCM) == pytest.approx(fit.settled_vtune(law, alone, code, VCM), abs=1e-9)


@pytest.mark.parametrize("share", [1.0, -0.1, float("nan"), "0.2"])
def test_loop_refuses_a_share_outside_its_range(share):
    with pytest.raises(FitError):
        fit.loop([0, 5, 10], [1220.0, 1457.5, 1695.0], [0.0, 0.0, 0.0], share=share)


@pytest.mark.parametrize(
    "codes, replica, difference, message",
    [
        ([0, 15], [1220.0, 1932.0], [0.0, 0.0], "at least 3"),
        ([0, 5, 5], [1220.0, 1457.0, 1457.0], [0.0, 0.0, 0.0], "three distinct"),
        ([0, 5, 10, 15], [1220.0, 1457.0, 1695.0], [0.0, 0.0, 0.0], "differ in length"),
        ([0, 5, 10], [1220.0, -1457.0, 1695.0], [0.0, 0.0, 0.0], "positive"),
        ([0, 5, 10], [1695.0, 1457.0, 1220.0], [0.0, 0.0, 0.0], "rising line"),
        ([0, 5, 10], [1220.0, 1600.0, 1695.0], [0.0, 0.0, 0.0], "rising line"),
        ([0, 5, 10], [1220.0, np.inf, 1695.0], [0.0, 0.0, 0.0], "nan or inf"),
    ],
)
def test_loop_refuses_bad_runs(codes, replica, difference, message):
    with pytest.raises(FitError, match=message):
        fit.loop(codes, replica, difference)


# CAPACITORS

def capacitance_matrix(c1, c2, loads):
    nodes = ("inp", "inn", "xp", "xn", "sp", "sn", "outp", "outn")
    index = {name: position for position, name in enumerate(nodes)}
    matrix = np.zeros((8, 8))
    for name, value in zip(nodes, loads):
        matrix[index[name], index[name]] += value
    couplings = (("xp", "xn", c1), ("sp", "outn", c2), ("sn", "outp", c2), ("xp", "sp", 5e-15),
                 ("sp", "outp", 20e-15), ("sn", "outn", 20e-15))
    for first, second, value in couplings:
        matrix[index[first], index[first]] += value
        matrix[index[second], index[second]] += value
        matrix[index[first], index[second]] -= value
        matrix[index[second], index[first]] -= value
    return matrix, nodes


def test_section_capacitances_recovered():
    loads = [30e-15, 30e-15, 250e-15, 250e-15, 400e-15, 400e-15, 600e-15, 600e-15]
    matrix, nodes = capacitance_matrix(28e-12, 1.75e-12, loads)
    result = fit.section_capacitances(matrix, nodes)
    assert result["c1"] == pytest.approx(28e-12, rel=1e-12)
    # the same-side coupling counts against C2 and twice on the amplifier input and output
    assert result["c2"] == pytest.approx(1.73e-12, rel=1e-12)
    assert result["ci"] == pytest.approx(30e-15, rel=1e-9)
    # the small x-to-s coupling is counted as a load on both nodes
    assert result["cx"] == pytest.approx(255e-15, rel=1e-9)
    assert result["cs"] == pytest.approx(445e-15, rel=1e-9)
    assert result["co"] == pytest.approx(640e-15, rel=1e-9)


@pytest.mark.parametrize(
    "mangle, message",
    [
        (lambda m, n: (m[:7, :7], n), "8 by 8"),
        (lambda m, n: (np.where(m == m[0, 0], np.nan, m), n), "finite"),
        (lambda m, n: (m, n[::-1]), "nodes must be"),
        (lambda m, n: (-m, n), "must be positive"),
    ],
)
def test_section_capacitances_refuse_bad_matrices(mangle, message):
    matrix, nodes = capacitance_matrix(28e-12, 1.75e-12, [30e-15] * 8)
    with pytest.raises(FitError, match=message):
        fit.section_capacitances(*mangle(matrix, nodes))
