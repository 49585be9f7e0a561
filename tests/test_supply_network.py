import os
from pathlib import Path

import klayout.db as db
import pytest

from tools import supply_network

LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def strap_layout(length, width, cuts):
    """A met4 strap from a pin to a via3 row on one leaf's met3 trunk."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    leaf = layout.create_cell("leaf")
    um = lambda value: round(value * 1000)
    leaf.shapes(layout.layer(70, 20)).insert(db.Box(0, 0, um(1.6), um(20)))
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans()))
    top.shapes(layout.layer(71, 20)).insert(db.Box(0, um(10), um(length), um(10 + width)))
    top.shapes(layout.layer(71, 5)).insert(db.Text("vdd", db.Trans(db.Vector(um(length - 0.1), um(10 + width / 2)))))
    for number in range(cuts):
        x = 0.3 + 0.4 * number
        top.shapes(layout.layer(70, 44)).insert(db.Box(um(x), um(10.3), um(x + 0.2), um(10.5)))
    return layout


def test_lef_limits_are_read():
    if not LEF.is_file():
        pytest.fail(f"{LEF} is missing")
    sheet = supply_network.technology(LEF)
    assert sheet["m4"] == pytest.approx((0.047, 6.8e-3))
    assert sheet["via3"] == pytest.approx((3.41, 0.48e-3))


def test_strap_resistance_counts_squares_and_cuts():
    sheet = {"m3": (0.047, 6.8e-3), "m4": (0.047, 6.8e-3), "m5": (0.0285, 10.17e-3),
             "via3": (3.41, 0.48e-3), "via4": (0.38, 2.49e-3)}
    layout = strap_layout(100.0, 2.0, 2)
    network, ground, taps = supply_network.build(layout, "vdd", sheet, supply_network.leaf_outlines(layout))
    rows, worst = supply_network.report(network, ground, taps, {"leaf": 1e-3}, sheet, "vdd")
    (leaf, amps, ohms, drop), = rows
    expected = 0.047 * 99.5 / 2.0 + 3.41 / 2
    assert ohms == pytest.approx(expected, rel=0.1)
    assert worst["via3"][1] == pytest.approx(0.5e-3, rel=0.05)


def test_a_missing_pin_is_an_error():
    layout = strap_layout(10.0, 2.0, 1)
    sheet = {name: (0.05, 1e-3) for name in ("m3", "m4", "m5", "via3", "via4")}
    with pytest.raises(ValueError):
        supply_network.build(layout, "vss", sheet, supply_network.leaf_outlines(layout))
