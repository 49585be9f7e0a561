from pathlib import Path

import numpy as np
import pytest

from tatrim.spice import NgspiceError, parse_log, read_table, run, signoff_inputs

CASES = Path(__file__).parent / "cases"

DIVIDER = """divider
V1 in 0 1.8
R1 in out 1k
R2 out 0 2k
.control
set num_threads=1
op
print v(out)
dc V1 0 1.8 0.1
meas dc vmid find v(out) at=0.9
{extra}
wrdata divider.txt v(out)
.endc
.end
"""

RC_STEP = """rc step
V1 in 0 pulse(0 1 1n 0.1n 0.1n 20n 40n)
R1 in out 1k
C1 out 0 1p
.tran 0.01n 10n
.meas tran vpk max v(out)
.meas tran vlate find v(out) at=9n
{extra}
.control
set num_threads=1
run
.endc
.end
"""

SLOW = """slow sweep
V1 in 0 sin(0 1 1meg)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
tran 1p 10m
.endc
.end
"""


# RUNS

def test_divider(tmp_path):
    values, log = run(DIVIDER.format(extra=""), tmp_path, "divider", 20, expect=["v(out)", "vmid"])
    assert values["v(out)"] == pytest.approx(1.2, rel=1e-6)
    assert values["vmid"] == pytest.approx(0.6, rel=1e-6)
    assert (tmp_path / "divider.sp").is_file()
    assert (tmp_path / "divider.log").read_text() == log
    assert not (tmp_path / ".spiceinit").exists()

    table = read_table(tmp_path / "divider.txt", 2)
    assert table.shape == (19, 2)
    assert np.allclose(table[:, 1], table[:, 0] * 2 / 3)


def test_batch_measures(tmp_path):
    values, _ = run(RC_STEP.format(extra=""), tmp_path, "rc", 20, expect=["vpk", "VLATE"])
    assert values["vlate"] == pytest.approx(1 - np.exp(-7.9), abs=2e-3)
    assert values["vpk"] >= values["vlate"]


def test_thread_setting_required(tmp_path):
    with pytest.raises(NgspiceError, match="num_threads"):
        run(RC_STEP.format(extra="").replace("set num_threads=1\n", ""), tmp_path, "rc", 20)


def test_failed_batch_measure(tmp_path):
    with pytest.raises(NgspiceError, match="tbad"):
        run(RC_STEP.format(extra=".meas tran tbad when v(out)=5"), tmp_path, "rc", 20)


def test_failed_control_measure(tmp_path):
    with pytest.raises(NgspiceError):
        run(DIVIDER.format(extra="meas dc vbad when v(out)=5"), tmp_path, "divider", 20)


def test_missing_expected_value(tmp_path):
    with pytest.raises(NgspiceError, match="vnone"):
        run(DIVIDER.format(extra=""), tmp_path, "divider", 20, expect=["vmid", "vnone"])


def test_missing_model(tmp_path):
    deck = "bad model\nV1 in 0 1.8\nM1 in in 0 0 nosuchmodel w=1u l=1u\nR1 in 0 1k\n.op\n.end\n"
    with pytest.raises(NgspiceError):
        run(deck, tmp_path, "bad", 20)


def test_exit_status(tmp_path):
    deck = DIVIDER.format(extra="quit 3")
    with pytest.raises(NgspiceError, match="exited with 3"):
        run(deck, tmp_path, "divider", 20)


def test_timeout(tmp_path):
    with pytest.raises(NgspiceError, match="longer"):
        run(SLOW, tmp_path, "slow", 0.3)


# LOGS

def test_parse_good_log():
    values = parse_log((CASES / "spice_good.log").read_text(), expect=["vpk", "trise", "v(out)"])
    assert values["vpk"] == pytest.approx(9.999715e-01)
    assert values["trise"] == pytest.approx(2.197225e-09)
    assert values["v(out)"] == pytest.approx(1.2)


@pytest.mark.parametrize(
    "case, message",
    [
        ("spice_error.log", "error"),
        ("spice_timestep.log", "timestep"),
        ("spice_failed_measure.log", "failed"),
        ("spice_failed_value.log", "tbad"),
    ],
)
def test_parse_bad_log(case, message):
    with pytest.raises(NgspiceError, match=f"(?i){message}"):
        parse_log((CASES / case).read_text())


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector v(nonode)",
        "doAnalyses: tran simulation(s) aborted",
        "ac: error: bad parameter",
        "Warning: could not find a valid modelname",
        "vout = nan",
    ],
)
def test_parse_error_lines(line):
    with pytest.raises(NgspiceError):
        parse_log(f"vpk = 1.0\n{line}\n")


# TABLES

def test_read_table():
    table = read_table(CASES / "wrdata_ok.txt", 2)
    assert table.shape == (4, 2)
    assert table[3, 1] == pytest.approx(0.2)


@pytest.mark.parametrize(
    "case, columns",
    [
        ("wrdata_ok.txt", 3),
        ("wrdata_garbled.txt", 2),
        ("wrdata_short_row.txt", 2),
        ("wrdata_nan.txt", 2),
        ("wrdata_header.txt", 2),
        ("wrdata_empty.txt", 2),
        ("wrdata_missing.txt", 2),
    ],
)
def test_read_table_rejects(case, columns):
    with pytest.raises(NgspiceError):
        read_table(CASES / case, columns)


# SIGN-OFF INPUTS

def test_signoff_inputs(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert signoff_inputs() == (header, netlist)

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(NgspiceError):
        signoff_inputs()

    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(NgspiceError):
        signoff_inputs()
