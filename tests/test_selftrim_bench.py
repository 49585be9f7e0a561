import numpy as np
import pytest

from benches import selftrim


def wave(done_at, code, error, tone_peak, offset, shift):
    time = np.arange(0, done_at + 2e-6, 0.5e-9)
    high = time >= done_at
    result = {"time": time, "cal_done": np.where(high, 1.8, 0.0), "cal_err": np.where(high, 1.8 * error, 0.0)}
    for bit in range(4):
        result[f"cal_code{bit}"] = np.where(high & bool((code >> bit) & 1), 1.8, 0.0)
    busy = (time > selftrim.START) & ~high
    result["out"] = np.where(busy, tone_peak * np.sin(2 * np.pi * 10e6 * time), offset)
    result["incm"] = 0.5 + np.where(busy, shift, 0.0)
    result["idd"] = np.where(busy, 12e-3, 11e-3)
    return result


def test_search_figures():
    figures = selftrim.read_search(wave(20e-6, 9, 0, 0.06, 1e-4, -2e-3), 1.8)
    assert figures["selftrim_us"] == pytest.approx(19.5, abs=1e-3)
    assert figures["selftrim_code"] == 9
    assert figures["selftrim_err"] == 0
    assert figures["tone_out_mv"] == pytest.approx(60.0, rel=1e-3)
    assert figures["cm_shift_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["offset_after_done_mv"] == pytest.approx(0.1, rel=1e-3)
    assert figures["idd_searching_ma"] == pytest.approx(12.0, rel=1e-3)


def test_error_flag_and_end_code():
    figures = selftrim.read_search(wave(25e-6, 15, 1, 0.05, 0.0, 0.0), 1.8)
    assert figures["selftrim_code"] == 15
    assert figures["selftrim_err"] == 1


def test_no_done_fails():
    data = wave(20e-6, 9, 0, 0.06, 0.0, 0.0)
    data["cal_done"] = np.zeros_like(data["time"])
    with pytest.raises(selftrim.SelftrimError):
        selftrim.read_search(data, 1.8)


def test_a_run_cut_before_the_window_fails():
    data = wave(20e-6, 9, 0, 0.06, 0.0, 0.0)
    keep = data["time"] < 20.8e-6
    with pytest.raises(selftrim.SelftrimError):
        selftrim.read_search({name: values[keep] for name, values in data.items()}, 1.8)


def test_last_point_of_an_ascii_raw(tmp_path):
    raw = tmp_path / "settled.raw"
    raw.write_text("Title: t\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(xdut.a1p)\tvoltage\n"
                   "\t2\ti(vdd)\tcurrent\nValues:\n 0\t0.0\n\t0.4\n\t-1e-3\n 1\t1e-6\n\t0.5\n\t-2e-3\n")
    assert selftrim.last_point(raw) == {"v(xdut.a1p)": 0.5}
