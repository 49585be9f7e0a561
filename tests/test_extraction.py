import pytest

from tatrim import extraction

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 a g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X4 b g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X5 a b sky130_fd_pr__cap_mim_m3_1 l=11.92 w=11.92
X6 b a sky130_fd_pr__cap_mim_m3_1 l=11.92 w=11.92
X7 a b sky130_fd_pr__cap_mim_m3_1 l=11.92 w=11.92
X8 a b vss sky130_fd_pr__res_high_po w=1 l=9.6
X9 b vdd vss sky130_fd_pr__res_high_po w=1 l=9.6
Cw0 a b 1.5e-16
.ends cell
"""


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, nets, model, parameters = extraction.parse_instance(line)
            found[name] = (nets, model, parameters)
    return found


def test_parallel_fingers_become_one_instance():
    merged = instances(extraction.merge(NETLIST))
    nets, model, parameters = merged["X0"]
    assert nets == ["a", "g", "vss", "vss"]
    assert parameters["m"] == 3 and parameters["mult"] == 3
    assert parameters["w"] == 10 and parameters["l"] == 0.5
    assert "X1" not in merged and "X2" not in merged


def test_junctions_follow_the_drain_and_keep_their_sums():
    nets, _, parameters = instances(extraction.merge(NETLIST))["X0"]
    # X1 comes with drain and source swapped: its as is the drain's
    assert 3 * parameters["ad"] == pytest.approx(1.45 + 1.45 + 1.45)
    assert 3 * parameters["as"] == pytest.approx(2.9 + 1.45 + 1.45)
    assert 3 * parameters["ps"] == pytest.approx(20.58 + 10.29 + 10.29)


def test_other_length_or_net_stays_apart():
    merged = instances(extraction.merge(NETLIST))
    assert "m" not in merged["X3"][2]
    assert merged["X4"][0][0] == "b" and "m" not in merged["X4"][2]


def test_capacitor_plates_keep_their_order():
    merged = instances(extraction.merge(NETLIST))
    assert merged["X5"][0] == ["a", "b"] and merged["X5"][2]["m"] == 2
    assert merged["X6"][0] == ["b", "a"] and "m" not in merged["X6"][2]


def test_resistors_and_wiring_are_copied():
    text = extraction.merge(NETLIST)
    assert "X8 a b vss sky130_fd_pr__res_high_po w=1 l=9.6" in text
    assert "X9 b vdd vss sky130_fd_pr__res_high_po w=1 l=9.6" in text
    assert "Cw0 a b 1.5e-16" in text
    assert text.splitlines()[-1] == ".ends cell"


def test_finger_count_is_kept():
    before = extraction.count_devices(NETLIST)
    after = extraction.count_devices(extraction.merge(NETLIST))
    assert before == (10, 10)
    assert after == (7, 10)


def test_spice_suffixes():
    line = "X64 a g b b sky130_fd_pr__pfet_01v8 ad=1.2k pd=3.2928k as=5u ps=2meg w=10 l=1"
    parameters = extraction.parse_instance(line)[3]
    assert parameters["pd"] == pytest.approx(3292.8)
    assert parameters["ad"] == pytest.approx(1200)
    assert parameters["as"] == pytest.approx(5e-6)
    assert parameters["ps"] == pytest.approx(2e6)


@pytest.mark.parametrize("broken", [
    NETLIST.replace("ad=1.45 pd=10.29 as=2.9", "ad=1.4x5 pd=10.29 as=2.9"),
    NETLIST.replace("X4 b g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29",
                    "X4 b g vss vss sky130_fd_pr__nfet_01v8_lvt pd=10.29 as=1.45 ps=10.29"),
    NETLIST.replace("X5 a b sky130_fd_pr__cap_mim_m3_1 l=11.92 w=11.92", "X5 a sky130_fd_pr__cap_mim_m3_1 l=11.92 w=11.92"),
    NETLIST.replace(".ends cell\n", ""),
    NETLIST.replace(".subckt cell a b g vdd vss\n", ""),
    NETLIST.replace("X9 b vdd vss", "X9 b vdd vss\n+ extra"),
    "",
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(broken)
