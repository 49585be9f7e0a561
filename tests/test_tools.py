import subprocess
import sys
from pathlib import Path

import pytest

from tools import crossings_record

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
