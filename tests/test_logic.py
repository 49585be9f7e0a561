import shutil

import pytest

from benches import logic

GOOD = """FAIL at 10.0 ns: something
logic_failures = 3
logic_unknowns = 0
selftrim_tb.sv:10: $finish called at 100 (1ps)
"""


def test_counts_reads_both_figures():
    assert logic.counts(GOOD) == {"logic_failures": 3, "logic_unknowns": 0}


@pytest.mark.parametrize("text", [
    "",
    "logic_failures = 0\n",
    GOOD + "logic_unknowns = 0\n",
    GOOD.replace("logic_failures = 3", "logic_failures = x"),
    GOOD.replace("logic_unknowns = 0", "logic_unknowns = -1"),
])
def test_counts_refuses_a_missing_or_garbled_result(text):
    with pytest.raises(logic.LogicError):
        logic.counts(text)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(logic.LogicError):
        logic.run(tmp_path)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_compile_error_fails(monkeypatch, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module selftrim_tb; initial begin $display(\"x\") end\n")
    monkeypatch.setattr(logic, "SOURCES", [broken])
    with pytest.raises(logic.LogicError):
        logic.run(tmp_path / "run")


VIEW = """* a view
.subckt selftrim clk rst_n cal_en ch0 ch1 ch2 ch3 ch4 cmp busy tone lo int_rst cmp_clk trial0 trial1 trial2
+ trial3 code0 code1 code2 code3 done err vdd vss params: vsupply=1.8
.ends selftrim
"""


def test_subckt_pins_joins_continuations_and_drops_parameters():
    assert logic.subckt_pins(VIEW, "selftrim") == list(logic.PINS)


def test_check_view_refuses_swapped_pins(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(VIEW.replace("busy tone lo", "busy lo tone"))
    with pytest.raises(logic.LogicError):
        logic.check_view(netlist)


@pytest.mark.parametrize("text", ["", VIEW + VIEW])
def test_subckt_pins_refuses_missing_or_doubled_definitions(text):
    with pytest.raises(logic.LogicError):
        logic.subckt_pins(text, "selftrim")


def test_committed_view_matches_the_vectors():
    logic.check_view(logic.ROOT / "circuits" / "selftrim.sp")
