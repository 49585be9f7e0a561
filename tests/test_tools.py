import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import common
from tatrim import spice
from tatrim.measure import MeasurementError
from tools import crossings_record, im3_tones, provenance

ROOT = Path(__file__).resolve().parent.parent
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| After trim, worst f-3dB error | at most 10 | 10.7 | % | x_tt_hirc_hot_lv | 10.7 | 10.7 | missed on the schematic |
| After trim, tuning voltage distance from the nearer rail | at least 200 | 231.5 | mV | x_tt_hirc_hot_lv | 231.5 | 231.5 | met on the schematic |
"""


# CROSSINGS RECORD

def test_table_rows_keep_status_and_figure(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    rows = crossings_record.table_rows(table)
    assert rows[0] == ("After trim, worst f-3dB error", "at most 10", "10.7", "%", "missed on the schematic")
    assert rows[1][2:] == ("231.5", "mV", "met on the schematic")


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n|---|---|\n", TABLE.replace("| met on the schematic |", "|")])
def test_table_rows_refuse_garbled_table(tmp_path, text):
    table = tmp_path / "table.md"
    table.write_text(text)
    with pytest.raises(ValueError):
        crossings_record.table_rows(table)


def test_record_lists_missing_corner_and_fails(tmp_path):
    out = tmp_path / "crossings.md"
    result = subprocess.run([sys.executable, "-m", "tools.crossings_record", str(tmp_path / "none"), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not run" in out.read_text()


# OFFSET STATISTICS

def write_samples(folder, offsets_v):
    for index, value in enumerate(offsets_v):
        log = folder / f"tt_sample_{index}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"vod = {value}\nvos_mv = {abs(value) * 1e3}\n")


def run_stats(folder, samples, *extra):
    return subprocess.run([sys.executable, "-m", "tools.offset_stats", str(folder), "--samples", str(samples), *extra],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("offsets", [[0.004, -0.012, 0.002], [-0.012, 0.002, 0.004]])
def test_offset_stats_worst_in_either_order(tmp_path, offsets):
    write_samples(tmp_path, offsets)
    record = tmp_path / "record.md"
    result = run_stats(tmp_path, 3, "--record", str(record))
    assert result.returncode == 0, result.stderr
    assert "worst -12.00 mV" in result.stdout
    assert "sigma 8.72 mV" in result.stdout
    assert "0 beyond 30 mV" in result.stdout
    assert "| 3 | -12.00 mV |" in record.read_text()


def test_offset_stats_counts_samples_beyond_limit(tmp_path):
    write_samples(tmp_path, [0.031, -0.001, 0.002, -0.035])
    result = run_stats(tmp_path, 4)
    assert "2 beyond 30 mV" in result.stdout


@pytest.mark.parametrize("content", ["vod = nan\n", "vos_mv = 3\n", "vod = 0.001\nvod = 0.002\n"])
def test_offset_stats_refuses_garbled_log(tmp_path, content):
    write_samples(tmp_path, [0.001, 0.002])
    (tmp_path / "tt_sample_1" / "run.log").write_text(content)
    assert run_stats(tmp_path, 2).returncode != 0


def test_offset_stats_refuses_missing_samples(tmp_path):
    write_samples(tmp_path, [0.001, 0.002])
    assert run_stats(tmp_path, 3).returncode != 0


# IM3 AGAINST TONE POSITION

@pytest.mark.parametrize("code, position, tones", [(5, 0.2, (1_000_000, 1_100_000)), (5, 0.3, (1_500_000, 1_650_000)),
                                                   (10, 0.2, (2_000_000, 2_200_000)), (10, 0.4, (4_000_000, 4_400_000))])
def test_tone_pair(code, position, tones):
    assert im3_tones.tone_pair(code, position) == tones


@pytest.mark.parametrize("code, position, spacing", [(4, 0.2, 0.1), (11, 0.2, 0.1), (5, 0.0, 0.1), (5, 0.2, 0.0)])
def test_tone_pair_refuses(code, position, spacing):
    with pytest.raises(MeasurementError):
        im3_tones.tone_pair(code, position, spacing)


def write_results(folder, corner, runs):
    path = folder / corner / "spec" / "im3_tones" / corner / im3_tones.RESULTS
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"corner": corner, "commit": "abc1234", "trim_code": 15, "trim_saturated": True,
                                "peak_v": 0.15, "runs": runs}))


def run_record(folder, *corners):
    return subprocess.run([sys.executable, "-m", "tools.im3_tones", "record", str(folder), "--corners", *corners,
                           "--record", str(folder / "im3.md"), "--plot", str(folder / "im3.png")],
                          cwd=ROOT, capture_output=True, text=True)


RUN = {"code": 10, "position": 0.2, "run": "im3_c10_p20", "tones_hz": [2000000, 2200000],
       "im3_dbc": {"section1": -60.04, "section2": -53.2, "section3": -47.71}}


def test_record_lists_figures_and_missing_corner(tmp_path):
    write_results(tmp_path, "ff_cold", [RUN])
    result = run_record(tmp_path, "tt", "ff_cold")
    assert result.returncode != 0
    text = (tmp_path / "im3.md").read_text()
    assert "| tt | | | | | | | | not run |" in text
    assert "| ff_cold | 10 | 2.00 and 2.20 | 0.2 | -60.0 | -53.2 | -47.7 | 15 (saturated) | im3_c10_p20 |" in text
    assert "ff_cold on commit abc1234" in text
    assert (tmp_path / "im3.png").stat().st_size > 0


def test_record_names_failed_pair(tmp_path):
    failed = {"code": 5, "position": 0.2, "run": "im3_c5_p20", "error": "ngspice reported: timestep too small"}
    write_results(tmp_path, "tt", [RUN, failed])
    result = run_record(tmp_path, "tt")
    assert result.returncode != 0
    assert "failed: ngspice reported: timestep too small" in (tmp_path / "im3.md").read_text()


def test_record_complete_run_passes(tmp_path):
    write_results(tmp_path, "tt", [RUN])
    assert run_record(tmp_path, "tt").returncode == 0


def test_record_refuses_garbled_results(tmp_path):
    garbled = dict(RUN, im3_dbc={"section1": -60.0})
    write_results(tmp_path, "tt", [garbled])
    result = run_record(tmp_path, "tt")
    assert result.returncode != 0 and "does not parse" in result.stderr


def test_sweep_results_feed_the_record(tmp_path, monkeypatch):
    """The sweep on made-up records with a -40 dBc lower product, through to the record."""
    def fake_run(text, folder, name, timeout_s, expect=()):
        step, stop = map(float, re.search(r"^tran (\S+) (\S+) 0", text, re.M).groups())
        tones = [float(tone) for tone in re.findall(r"sin\(0 \S+ (\S+) 0 0 0\)", text)]
        time = np.arange(round(stop / step) + 1) * step
        wave = sum(np.cos(2 * np.pi * tone * time) for tone in tones)
        wave = wave + 0.01 * np.cos(2 * np.pi * (2 * tones[0] - tones[1]) * time)
        np.savetxt(Path(folder) / f"{name}.txt", np.column_stack([time] + [sign * wave for sign in (1, -1)] * 3))
        return {}, ""

    class Trim:
        code, saturated = 7, False

    class Corner:
        header, netlist, name, folder = "h.sp", tmp_path / "n.sp", "tt", tmp_path / "tt" / "spec" / "im3_tones" / "tt"

    Corner.netlist.write_text("* the cells' netlist\n")
    Corner.folder.mkdir(parents=True)
    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(common, "trim_step", lambda corner: (Trim(), {}))
    monkeypatch.setattr(common, "Corner", Corner)
    monkeypatch.setattr(sys, "argv", ["im3_tones", "sweep", "--codes", "5", "--positions", "0.3"])
    im3_tones.main()
    found = im3_tones.load(tmp_path, ["tt"])
    assert found["tt"]["runs"][0]["im3_dbc"]["section3"] == pytest.approx(-40, abs=0.01)
    assert im3_tones.record(found, tmp_path, tmp_path / "im3.md") == []
    assert "| tt | 5 | 1.50 and 1.65 | 0.3 | -40.0 | -40.0 | -40.0 | 7 | im3_c5_p30 |" in (tmp_path / "im3.md").read_text()


def test_record_refuses_a_tree_that_git_cannot_name(tmp_path, monkeypatch):
    monkeypatch.setattr(provenance.common, "ROOT", tmp_path)
    with pytest.raises(provenance.ProvenanceError, match="cannot name"):
        provenance.commit_of_tree()


def test_record_names_the_commit_of_this_tree():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    assert provenance.commit_of_tree().startswith(head.stdout.strip())
