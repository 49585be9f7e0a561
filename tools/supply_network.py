"""Supply resistance, IR drop and current density of the assembly's vdd and vss networks."""

import argparse
import re
from pathlib import Path

import numpy as np
from scipy import sparse
import scipy.sparse.linalg

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {"m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20)}
TEXT = (71, 5)
CAPM = (89, 44)
METALS = ("m3", "m4", "m5")
CUTS = {"via3": ("m3", "m4"), "via4": ("m4", "m5")}
LEF_NAMES = {"m3": "met3", "m4": "met4", "m5": "met5", "via3": "via3", "via4": "via4"}
TAPS = 10                       # current taps along a leaf's trunk


def technology(path):
    """Sheet or cut resistance and average current limit of each layer, from the kit's LEF."""
    text = Path(path).read_text()
    result = {}
    for layer, name in LEF_NAMES.items():
        body = re.search(rf"^\s*LAYER {name}\s*$(.*?)^\s*END {name}\s*$", text, re.M | re.S)
        if not body:
            raise ValueError(f"{name} is not in {path}")
        resistance = re.search(r"^\s*RESISTANCE\s+(?:RPERSQ\s+)?([\d.]+)", body.group(1), re.M)
        current = re.search(r"^\s*DCCURRENTDENSITY AVERAGE\s+([\d.]+)", body.group(1), re.M)
        if not resistance or not current:
            raise ValueError(f"{name} has no resistance or current limit in {path}")
        result[layer] = (float(resistance.group(1)), 1e-3 * float(current.group(1)))
    return result


class Network:
    """Nodes on metal boxes, resistors along boxes and through cuts."""

    def __init__(self):
        self.nodes = {}
        self.resistors = []     # (a, b, ohms, kind, width or cuts)

    def node(self, key):
        return self.nodes.setdefault(key, len(self.nodes))

    def solve(self, ground, injections):
        size = len(self.nodes)
        rows, columns, values = [], [], []
        for a, b, ohms, _, _ in self.resistors:
            g = 1.0 / ohms
            rows += [a, b, a, b]
            columns += [a, b, b, a]
            values += [g, g, -g, -g]
        conductance = sparse.csr_matrix((values, (rows, columns)), shape=(size, size))
        current = np.zeros(size)
        for node, amps in injections:
            current[node] -= amps
        keep = np.array([index for index in range(size) if index != ground])
        voltage = np.zeros(size)
        voltage[keep] = sparse.linalg.spsolve(conductance[keep][:, keep].tocsc(), current[keep])
        return voltage


def boxes_of(region):
    """A Manhattan region as boxes: horizontal slabs, each box in um."""
    result = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            result.append(piece.bbox())
    return result


def build(layout, net, sheet, leaves):
    top = layout.top_cell()
    dbu = layout.dbu
    regions = {name: db.Region(top.begin_shapes_rec(layout.find_layer(*number))) for name, number in LAYERS.items()}
    for name in METALS:
        regions[name].merge()
    # a via3 over capm contacts the MIM's top plate, not the met3 below it
    capm = db.Region(top.begin_shapes_rec(layout.find_layer(*CAPM))) if layout.find_layer(*CAPM) is not None else db.Region()
    regions["via3"] = regions["via3"].not_interacting(capm)
    labels = [shape.text for shape in top.shapes(layout.find_layer(*TEXT)).each() if shape.is_text()]
    pins = [db.Point(text.x, text.y) for text in labels if text.string == net]
    if not pins:
        raise ValueError(f"no pin label for {net}")

    # NET FLOOD FROM THE PIN
    probe = db.Region()
    for pin in pins:
        probe.insert(db.Box(pin.x - 1, pin.y - 1, pin.x + 1, pin.y + 1))
    found = {name: db.Region() for name in LAYERS}
    found["m4"] = regions["m4"].interacting(probe)
    while True:
        before = sum(found[name].count() for name in LAYERS)
        found["via4"] = regions["via4"].interacting(found["m4"] + found["m5"])
        found["m5"] = regions["m5"].interacting(found["via4"])
        found["via3"] = regions["via3"].interacting(found["m4"] + found["m3"])
        found["m4"] = regions["m4"].interacting(found["via3"] + found["via4"] + probe)
        found["m3"] = regions["m3"].interacting(found["via3"])
        if sum(found[name].count() for name in LAYERS) == before:
            break

    network = Network()
    boxes = {name: boxes_of(found[name]) for name in METALS}
    points = {(name, index): [] for name in METALS for index in range(len(boxes[name]))}

    def attach(name, point, key):
        hits = [index for index, box in enumerate(boxes[name]) if box.contains(point)]
        if not hits:
            raise ValueError(f"{key} lands on no {name} box of {net}")
        for index in hits:
            points[(name, index)].append((point, key))
        return hits

    # CUTS
    cuts = []
    for cut, (lower, upper) in CUTS.items():
        for square in regions[cut].interacting(found[lower]).interacting(found[upper]).each():
            centre = square.bbox().center()
            low, high = ("cut", cut, centre.x, centre.y, lower), ("cut", cut, centre.x, centre.y, upper)
            attach(lower, centre, low)
            attach(upper, centre, high)
            network.resistors.append((network.node(low), network.node(high), sheet[cut][0], cut, 1))
            cuts.append((cut, centre))

    # JOINTS BETWEEN TOUCHING BOXES OF ONE LAYER
    for name in METALS:
        for first in range(len(boxes[name])):
            for second in range(first + 1, len(boxes[name])):
                shared = boxes[name][first] & boxes[name][second]
                if shared.empty():
                    continue
                centre = shared.center()
                key = ("joint", name, first, second)
                points[(name, first)].append((centre, key))
                points[(name, second)].append((centre, key))

    # PIN AND LEAF TAPS
    # A leaf draws its current from the trunks that the assembly's own cuts land on.
    top_via3 = [shape.bbox().center() for shape in top.shapes(layout.find_layer(*LAYERS["via3"])).each()]
    # every pin is taken as held at the rail by the supply grid outside
    ground = network.node(("pin",))
    for number, pin in enumerate(pins):
        attach("m4", pin, ("pin", number))
        network.resistors.append((ground, network.node(("pin", number)), 1e-6, "pin", 1))
    taps = {}
    for leaf, outline in leaves.items():
        landed = [centre for centre in top_via3 if outline.contains(centre)]
        trunks = [index for index, box in enumerate(boxes["m3"])
                  if outline.contains(box.center()) and any(box.contains(centre) for centre in landed)]
        if not trunks:
            continue
        taps[leaf] = []
        for index in trunks:
            box = boxes["m3"][index]
            vertical = box.height() >= box.width()
            for number in range(TAPS):
                share = (number + 0.5) / TAPS
                point = db.Point(box.center().x, box.bottom + round(share * box.height())) if vertical \
                    else db.Point(box.left + round(share * box.width()), box.center().y)
                key = ("tap", leaf, index, number)
                points[("m3", index)].append((point, key))
                taps[leaf].append(network.node(key))

    # RESISTORS ALONG BOXES
    for (name, index), members in points.items():
        box = boxes[name][index]
        vertical = box.height() >= box.width()
        width = dbu * (box.width() if vertical else box.height())
        ordered = sorted(members, key=lambda item: item[0].y if vertical else item[0].x)
        for (point_a, key_a), (point_b, key_b) in zip(ordered, ordered[1:]):
            length = dbu * (abs(point_b.y - point_a.y) if vertical else abs(point_b.x - point_a.x))
            ohms = max(sheet[name][0] * length / width, 1e-6)
            network.resistors.append((network.node(key_a), network.node(key_b), ohms, name, width))
    return network, ground, taps


def leaf_outlines(layout):
    """Each placed leaf's outline in the top cell, by instance name order of the assembly."""
    top = layout.top_cell()
    return {layout.cell(instance.cell_index).name: instance.bbox() for instance in top.each_inst()}


def report(network, ground, taps, currents, sheet, net):
    injections = [(node, currents[leaf] / len(nodes)) for leaf, nodes in taps.items() for node in nodes]
    voltage = network.solve(ground, injections)
    rows = []
    for leaf, nodes in taps.items():
        alone = network.solve(ground, [(node, currents[leaf] / len(nodes)) for node in nodes])
        resistance = -np.mean(alone[nodes]) / currents[leaf] if currents[leaf] > 0 else float("nan")
        rows.append((leaf, currents[leaf], resistance, -1e3 * np.min(voltage[nodes])))
    worst = {}
    for a, b, ohms, kind, size in network.resistors:
        if kind == "pin":
            continue
        amps = abs(voltage[a] - voltage[b]) / ohms
        load = amps / size
        ratio = load / sheet[kind][1]
        if ratio > worst.get(kind, (0, 0, 0))[0]:
            worst[kind] = (ratio, load, size)
    return rows, worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--lef", default=None)
    parser.add_argument("--current", action="append", default=[], help="NET:CELL=AMPS")
    options = parser.parse_args()
    lef = options.lef or Path(__import__("os").environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    sheet = technology(lef)
    layout = db.Layout()
    layout.read(options.gds)
    outlines = leaf_outlines(layout)
    currents = {}
    for item in options.current:
        key, value = item.split("=")
        net, cell = key.split(":")
        currents.setdefault(net, {})[cell] = float(value)
    figures = {}
    for net in ("vdd", "vss"):
        network, ground, taps = build(layout, net, sheet, outlines)
        missing = set(currents.get(net, {})) - set(taps)
        if missing:
            raise ValueError(f"{net} reaches no trunk of {sorted(missing)}")
        rows, worst = report(network, ground, taps, {leaf: currents[net].get(leaf, 0.0) for leaf in taps}, sheet, net)
        for leaf, amps, ohms, drop in rows:
            print(f"{net} {leaf}: {1e3 * amps:.3f} mA, {ohms:.3f} ohm from the pin, drop {drop:.2f} mV")
            figures[f"{net}_{leaf}_drop_mv"] = drop
            figures[f"{net}_{leaf}_ohm"] = ohms
        for kind, (ratio, load, size) in sorted(worst.items()):
            unit = "mA per cut" if kind in CUTS else "mA/um"
            print(f"{net} worst {kind}: {1e3 * load:.3f} {unit}, {100 * ratio:.1f} % of the limit")
            figures[f"{net}_{kind}_em_pct"] = 100 * ratio
        figures[f"{net}_drop_mv"] = max(row[3] for row in rows)
    figures["supply_drop_mv"] = max(figures["vdd_drop_mv"], figures["vss_drop_mv"])
    figures["supply_em_pct"] = max(value for key, value in figures.items() if key.endswith("_em_pct"))
    for key in ("supply_drop_mv", "supply_em_pct"):
        print(f"{key} = {figures[key]:.4g}")


if __name__ == "__main__":
    main()
