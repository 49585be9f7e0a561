import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44), "m3text": (70, 5), "m3pin": (70, 16),
}

REGION = 0.29
BUS_PITCH = 0.45
TRACK = 2.6
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY_RESISTOR = "sky130_fd_pr__res_high_po"


def snap(value):
    return round(value / 0.005) * 0.005


def spread(length, size, pitch, margin):
    """Centres of as many cuts of size at pitch as fit in length less margin at each end."""
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-6) + 1)
    start = snap((length - (count - 1) * pitch) / 2)
    return [start + number * pitch for number in range(count)]


def region_width(length):
    return max(REGION, 0.54 - length)


# NETLISTS
def subcircuit(name, text=None):
    """Ports and devices of circuits/NAME.sp, or of text: nets, model, w, l and finger count."""
    text = (ROOT / "circuits" / f"{name}.sp").read_text() if text is None else text
    text = re.sub(r"\n\+", " ", text)
    block = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.S | re.M)
    devices = {}
    for line in block.group(2).splitlines():
        line = line.split(";")[0].split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"model": nets[-1], "nets": nets[:-1], "w": float(values.get("w", 0)),
                             "l": float(values.get("l", 0)), "nf": int(values.get("nf", 1))}
    return block.group(1).split(), devices


def instance(name, ports, prefix):
    """Devices of a subcircuit with its nets renamed for one instance."""
    names, devices = subcircuit(name)
    nets = dict(zip(names, ports))
    result = {}
    for device, data in devices.items():
        renamed = [nets.get(net, f"{prefix}_{net}") for net in data["nets"]]
        result[device] = dict(data, nets=renamed)
    return result


def unit_capacitors(devices, prefix):
    """The MIM units whose names start with prefix: their count, side and (top, bottom) nets."""
    units = [data for name, data in devices.items() if name.startswith(prefix) and data["model"] == MIM]
    sides = {(data["w"], data["l"]) for data in units}
    nets = {tuple(data["nets"][:2]) for data in units}
    assert units and len(sides) == 1 and len(nets) == 1, (prefix, sides, nets)
    (width, length), = sides
    assert width == length, prefix
    return len(units), width, nets.pop()


# ISLANDS
def island(kind, width, length, regions, gates, body, lvt=True):
    assert len(regions) == len(gates) + 1
    return {"kind": kind, "w": width, "l": length, "regions": regions, "gates": gates,
            "body": body, "lvt": lvt}


def paired(kind, width, length, sequence, devices, body, dummy=None, lvt=True):
    """One island of finger pairs: each pair of a device shares its drain, and
    neighbouring pairs share their source. dummy = (rail, gate) for end pairs."""
    regions, gates = [], []
    for name in sequence:
        if name == "dummy":
            drain, gate, source = dummy[0], dummy[1], dummy[0]
        else:
            drain, gate, source = devices[name]["nets"][:3]
        if regions:
            assert regions[-1] == source, (name, regions[-1], source)
        else:
            regions.append(source)
        regions += [drain, source]
        gates += [gate, gate]
    return island(kind, width, length, regions, gates, body, lvt)


def abba(first, second, count):
    """count finger pairs of each device, in ABBA order."""
    return [(first, second)[number % 4 in (1, 2)] for number in range(2 * count)]


def fingers(devices, name):
    data = devices[name]
    return data["w"] / data["nf"], data["l"], data["nf"]


def chain(kind, devices, names, body, lvt=True):
    """Single fingers of devices of one width in one island, each turned so
    that it shares a source or drain with the finger before it."""
    widths = {fingers(devices, name)[:2] for name in names}
    assert len(widths) == 1, names
    (width, length), = widths
    regions = []
    for name in names:
        drain, gate, source = devices[name]["nets"][:3]
        if not regions:
            after = devices[names[1]]["nets"] if len(names) > 1 else [source]
            regions = [drain, source] if source in after else [source, drain]
        else:
            assert regions[-1] in (drain, source), names
            regions.append(source if regions[-1] == drain else drain)
    gates = [devices[name]["nets"][1] for name in names]
    return island(kind, width, length, regions, gates, body, lvt)


def matched(kind, devices, first, second, body, dummy, rows=1):
    """Rows of an ABBA pair with dummies at both ends."""
    width, length, count = fingers(devices, first)
    assert count % (2 * rows) == 0, first
    return [paired(kind, width, length, ["dummy"] + abba(first, second, count // (2 * rows)) + ["dummy"],
                   devices, body, dummy=dummy) for _ in range(rows)]


def per_pair(kind, devices, first, second, body, dummy, rows=1):
    """Rows of an ABBA pair whose sources differ: one island per finger pair."""
    width, length, count = fingers(devices, first)
    assert count % (2 * rows) == 0, first
    result = []
    for _ in range(rows):
        row = [paired(kind, width, length, ["dummy"], devices, body, dummy=dummy)]
        row += [paired(kind, width, length, [name], devices, body) for name in abba(first, second, count // (2 * rows))]
        row.append(paired(kind, width, length, ["dummy"], devices, body, dummy=dummy))
        result.append(row)
    return result


# TRIODE POCKETS
# Each resistor is split into two halves of five units (odd and even), placed
# ABBA with its partner: R1p odd, R1n odd, R1n even, R1p even, and so on.
# Every half has a p-well hole of its own, so that the p and n resistors have
# the same pocket area and edge, and so the same junction load at the midpoint.
def pocket_islands(resistors):
    pockets = []
    for pair in ("xr1", "xr2", "xr3"):
        for side, half in (("p", 1), ("n", 1), ("n", 2), ("p", 2)):
            devices = resistors[pair + side]
            end, mid = devices["xa1"]["nets"][0], devices["xa1"]["nets"][2]
            other = devices["xb1"]["nets"][2]
            regions, gates = [end], []
            for unit in range(half, 11, 2):
                gate = devices[f"xa{unit}"]["nets"][1]
                regions += [mid, other if regions[-1] == end else end]
                gates += [gate, gate]
            cell = devices["xa1"]
            pockets.append(dict(island("n", cell["w"], cell["l"], regions, gates, mid), well=len(pockets)))
    return pockets


# CHANNEL GATE DRIVERS
# The p and n devices of one driver share a row and its buses.
def driver_islands(devices):
    def single(kind, *names):
        """One island of single fingers of equal size, each sharing a source or
        drain with the one before it."""
        sizes = {(devices[device]["w"], devices[device]["l"]) for device in names}
        assert len(sizes) == 1, names
        (width, length), = sizes
        drain, gate, source, body = devices[names[0]]["nets"]
        regions = [source, drain]
        if len(names) > 1:
            after = devices[names[1]]["nets"]
            if drain not in (after[0], after[2]):
                regions = [drain, source]
        for device in names[1:]:
            drain, gate, source, _ = devices[device]["nets"]
            assert regions[-1] in (drain, source), names
            regions.append(source if regions[-1] == drain else drain)
        gates = [devices[device]["nets"][1] for device in names]
        return island(kind, width, length, regions, gates, body, lvt=False)

    return [
        single("p", "xpi"), single("p", "xpo1", "xpo2"), single("p", "xpf1", "xpf2"),
        single("p", "xpd1"), single("p", "xpd2"), single("p", "xpd3"), single("p", "xpd4"),
        single("p", "xtp"),
        single("n", "xni"), single("n", "xno1", "xno2"), single("n", "xnf1", "xnf2"),
        single("n", "xnd1"), single("n", "xnd2"), single("n", "xnd3"), single("n", "xnd4"),
        single("n", "xtn", "xpull"),
    ]


# SECTION NETLIST
class Section:
    """A Rauch section's schematic: its resistors, gate drivers and amplifier, with instance nets."""

    def __init__(self, name, ports):
        self.ports, self.devices = subcircuit(name)
        assert self.ports == ports, self.ports
        self.resistors = {device: instance("triode_res", data["nets"], device)
                          for device, data in self.devices.items() if data["model"] == "triode_res"}
        self.switches = {device: instance("gate_switch", data["nets"], device)
                         for device, data in self.devices.items() if data["model"] == "gate_switch"}
        self.amplifier_cell = self.devices["xamp"]["model"]
        self.amp = instance(self.amplifier_cell, self.devices["xamp"]["nets"], "xamp")


class Drawing:
    """One top cell drawn as rows of devices right of a channel of met3 trunks."""

    def __init__(self, name, wide):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.wide = wide
        self.links = []         # (net, layer, y, x) pieces that must reach the net's trunk
        self.buses = {}         # net -> list of (row, y, width, x1, x2)
        self.row_tops = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                          snap(max(x1, x2)), snap(max(y1, y2))))

    def centred(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def bus(self, net, row, centre, width, x1, x2):
        self.buses.setdefault(net, []).append((row, centre, width, x1 - 0.3, x2 + 0.3))

    def stack_height(self, nets):
        return sum(self.wide.get(net, 0.4) + BUS_PITCH for net in nets)

    # TRANSISTOR ROWS
    # A row is a line of diffusion islands on one baseline. Every source or drain
    # gets a vertical met1 strap down to a met2 bus of its net below the row, and
    # every gate a strap up to a bus above it. Buses of nets used elsewhere run
    # left to a met3 trunk of the net in the channel at x < 0.
    def row(self, x0, floor, islands, pocket=False, top_tap=None, gap=0.6, group_gap=2.6, below=None,
            foot=1.4, head=1.2):
        """Draws a row above floor and returns the top of what it used. below, if
        given, orders the lower buses from the row downward. foot and head are the
        clearances from the islands to the lower and upper buses."""
        row = len(self.row_tops)
        nets = list(dict.fromkeys(net for item in islands for net in item["regions"]))
        if below is None:
            below = nets
        assert sorted(below) == sorted(nets), set(below) ^ set(nets)
        y0 = floor + self.stack_height(below) + foot + (2.0 if pocket else 0.0)
        height = max(item["w"] for item in islands)
        down, up = {}, {}            # net -> x of straps to the lower and upper buses
        groups = []
        x = x0
        for item in islands:
            key = (item["kind"], item["body"], item.get("well"))
            if groups and groups[-1]["key"] == key:
                x += gap
                groups[-1]["islands"].append(item)
            else:
                if groups:
                    x += group_gap
                groups.append({"key": key, "islands": [item], "x1": x})
            self.island(item, x, y0, down, up)
            x = item["x2"]
            groups[-1]["x2"] = x

        # taps, implants and wells of each group
        holes = []
        for group in groups:
            kind, body, _ = group["key"]
            x1, x2 = group["x1"], group["x2"]
            top_w = max(item["w"] for item in group["islands"])
            tap_kind = "psdm" if kind == "n" else "nsdm"
            diff_kind = "nsdm" if kind == "n" else "psdm"
            self.box("tap", x1, y0 - 0.71, x2, y0 - 0.30)
            self.box("li", x1, y0 - 0.67, x2, y0 - 0.34)
            for xc in spread(x2 - x1, 0.17, 0.5, 0.1):
                self.centred("licon", x1 + xc, y0 - 0.505, 0.17, 0.17)
            self.box(tap_kind, x1 - 0.125, y0 - 0.835, x2 + 0.125, y0 - 0.15)
            self.box(diff_kind, x1 - 0.125, y0 - 0.15, x2 + 0.125, y0 + top_w + 0.125)
            if all(item["lvt"] for item in group["islands"]):
                self.box("lvtn", x1 - 0.18, y0 - 0.18, x2 + 0.18, y0 + top_w + 0.18)
            if kind == "p":
                self.box("nwell", x1 - 0.3, y0 - 1.0, x2 + 0.3, y0 + top_w + 0.3)
            if not any(body in item["regions"] for item in group["islands"]):
                raise ValueError(f"tap group {group['key']} has no region on its body net")
            if pocket:
                holes.append((x1 - 0.6, y0 - 1.3, x2 + 0.6, y0 + top_w + 0.8))

        # buses
        xmax = x + 0.5
        y = y0 - foot
        for net in below:
            width = self.wide.get(net, 0.4)
            centre = y - width / 2
            y -= width + BUS_PITCH
            for xs, end in down[net]:
                self.box("m1", xs - 0.13, centre - 0.16, xs + 0.13, end)
                self.centred("via1", xs, centre, 0.15, 0.15)
            self.bus(net, row, centre, width, min(xs for xs, _ in down[net]), max(xs for xs, _ in down[net]))
        y = y0 + height + head
        for net in up:
            width = self.wide.get(net, 0.4)
            centre = y + width / 2
            y += width + BUS_PITCH
            for xs, start in up[net]:
                self.box("m1", xs - 0.13, start, xs + 0.13, centre + 0.16)
                self.centred("via1", xs, centre, 0.15, 0.15)
            self.bus(net, row, centre, width, min(xs for xs, _ in up[net]), max(xs for xs, _ in up[net]))

        # a separate tap strip above the gate buses
        if top_tap:
            kind, net = top_tap
            ty = y + 0.4
            self.box("tap", x0, ty, xmax, ty + 0.41)
            self.box("li", x0, ty + 0.04, xmax, ty + 0.37)
            self.box("m1", x0, ty + 0.02, xmax, ty + 0.39)
            for xc in spread(xmax - x0, 0.17, 0.5, 0.1):
                self.centred("licon", x0 + xc, ty + 0.205, 0.17, 0.17)
                self.centred("mcon", x0 + xc, ty + 0.205, 0.17, 0.17)
            self.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, ty - 0.125, xmax + 0.125, ty + 0.535)
            self.links.append((net, "m1", ty + 0.205, x0))
            y = ty + 0.41 + 0.5

        if pocket:
            # one deep n-well, n-well everywhere on it but the p-well holes
            hx1 = min(hole[0] for hole in holes) - 1.6
            hy1 = min(hole[1] for hole in holes) - 1.6
            hx2 = max(hole[2] for hole in holes) + 1.6
            hy2 = y + 0.6
            self.box("dnwell", hx1, hy1, hx2, hy2)
            ring = db.Region(db.DBox(hx1 - 0.4, hy1 - 0.4, hx2 + 0.4, hy2 + 0.4).to_itype(self.layout.dbu))
            for hole in holes:
                ring -= db.Region(db.DBox(*hole).to_itype(self.layout.dbu))
            self.top.shapes(self.index["nwell"]).insert(ring)
            y = hy2 + 0.4
        self.row_tops.append(y)
        return y

    def island(self, item, x, y0, down, up):
        width, length = item["w"], item["l"]
        region = region_width(length)
        count = len(item["gates"])
        x2 = x + (count + 1) * region + count * length
        item["x2"] = x2
        self.box("diff", x, y0, x2, y0 + width)
        licons = spread(width, 0.17, 0.34, 0.125)
        li_low, li_high = licons[0] - 0.085 - 0.08, licons[-1] + 0.085 + 0.08
        mcons = spread(li_high - li_low, 0.17, 0.36, 0.0)
        for number, net in enumerate(item["regions"]):
            xc = x + number * (region + length) + region / 2
            for yc in licons:
                self.centred("licon", xc, y0 + yc, 0.17, 0.17)
            low = -0.5 if net == item["body"] else li_low
            self.box("li", xc - 0.085, y0 + low, xc + 0.085, y0 + li_high)
            for yc in mcons:
                self.centred("mcon", xc, y0 + li_low + yc, 0.17, 0.17)
            down.setdefault(net, []).append((xc, y0 + li_high + 0.06))
        first = x + region
        for number, net in enumerate(item["gates"]):
            gx = first + number * (region + length)
            xc = gx + length / 2
            self.box("poly", gx, y0 - 0.13, gx + length, y0 + width + 0.5)
            if length < 0.33:
                self.box("poly", xc - 0.165, y0 + width + 0.17, xc + 0.165, y0 + width + 0.5)
            self.centred("licon", xc, y0 + width + 0.335, 0.17, 0.17)
            self.box("li", xc - 0.085, y0 + width + 0.17, xc + 0.085, y0 + width + 0.5)
            self.centred("mcon", xc, y0 + width + 0.335, 0.17, 0.17)
            up.setdefault(net, []).append((xc, y0 + width + 0.19))
        head = max(length, 0.33) / 2
        self.box("npc", first + length / 2 - head - 0.1, y0 + width + 0.15,
                 first + (count - 1) * (region + length) + length / 2 + head + 0.1, y0 + width + 0.52)

    # RESISTOR ROW
    def resistors(self, x0, floor, resistors):
        """res_high_po bodies side by side: first terminal at the foot, second at the head.
        A segment whose first net is the head of the one before is turned over, so
        that a series string joins at alternate ends on one bus."""
        row = len(self.row_tops)
        placed = []
        for name, width, length, nets in resistors:
            if placed and nets[0] == placed[-1][3][1]:
                nets = nets[::-1]
            placed.append((name, width, length, nets))
        below = list(dict.fromkeys(nets[0] for _, _, _, nets in placed))
        y0 = floor + self.stack_height(below) + 1.2
        down, up = {}, {}
        x = x0
        tallest = max(length for _, _, length, _ in placed)
        for name, width, length, nets in placed:
            for low in (y0, y0 + 2.08 + length):
                for xc in spread(width, 0.19, 0.71, 0.275 if width > 0.9 else 0.0):
                    self.box("licon", x + xc - 0.095, low + 0.08, x + xc + 0.095, low + 2.0)
                self.box("li", x, low - (0.08 if low > y0 else 0.0), x + width, low + 2.08 + (0.08 if low == y0 else 0.0))
                self.box("m1", x + 0.02, low + 0.03, x + width - 0.02, low + 2.05)
                for xc in spread(width, 0.17, 0.36, 0.06):
                    for yc in spread(2.08, 0.17, 0.36, 0.06):
                        self.centred("mcon", x + xc, low + yc, 0.17, 0.17)
            self.box("poly", x, y0, x + width, y0 + 4.16 + length)
            self.box("polyres", x, y0 + 2.08, x + width, y0 + 2.08 + length)
            down.setdefault(nets[0], []).append(x + width / 2)
            up.setdefault(nets[1], []).append((x + width / 2, y0 + 4.16 + length - 0.1))
            x += width + 2.0
        x2 = x - 2.0
        self.box("rpm", x0 - 0.2, y0 - 0.2, x2 + 0.2, y0 + 4.16 + tallest + 0.2)
        self.box("psdm", x0 - 0.11, y0 - 0.11, x2 + 0.11, y0 + 4.16 + tallest + 0.11)
        self.box("npc", x0 - 0.095, y0 - 0.095, x2 + 0.095, y0 + 4.16 + tallest + 0.095)

        y = y0 - 1.2
        for net in below:
            centre = y - 0.2
            y -= 0.4 + BUS_PITCH
            for xs in down[net]:
                self.box("m1", xs - 0.13, centre - 0.16, xs + 0.13, y0 + 0.5)
                self.centred("via1", xs, centre, 0.15, 0.15)
            self.bus(net, row, centre, 0.4, min(down[net]), max(down[net]))
        y = y0 + 4.16 + tallest + 1.2
        for net in up:
            centre = y + 0.2
            y += 0.4 + BUS_PITCH
            for xs, start in up[net]:
                self.box("m1", xs - 0.13, start, xs + 0.13, centre + 0.16)
                self.centred("via1", xs, centre, 0.15, 0.15)
            self.bus(net, row, centre, 0.4, min(xs for xs, _ in up[net]), max(xs for xs, _ in up[net]))
        self.row_tops.append(y)
        return y

    # MIM CAPACITORS
    def mim_unit(self, x, y, width, length):
        """capm with its lower left corner at x, y, its top plate on met4."""
        self.box("capm", x, y, x + width, y + length)
        self.box("m4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
        for xc in spread(width, 0.2, 0.4, 0.4):
            self.centred("via3", x + xc, y + length / 2, 0.2, 0.2)

    def via3_row(self, x1, x2, y):
        for xc in spread(x2 - x1, 0.2, 0.4, 0.2):
            self.centred("via3", x1 + xc, y, 0.2, 0.2)

    def mim_array(self, x, y, columns, count, width, length, top_net, bottom_net, gap=1.5):
        """count units on one bottom plate, top plates joined along each line and
        by a spine on the right. Returns the height used."""
        rows = -(-count // columns)
        span = columns * (width + gap) - gap
        base = y + 3.0
        height = rows * (length + gap) - gap
        self.box("m3", x - 0.3, y, x + span + 0.3, base + height + 0.3)
        self.via3_row(x, x + span, y + 0.9)
        self.box("m4", x - 0.3, y + 0.5, x + span + 0.3, y + 1.3)
        self.links.append((bottom_net, "m4", y + 0.9, x + span + 0.3))
        spine = x + span + 1.5
        placed = 0
        for row in range(rows):
            cy = base + row * (length + gap)
            used = min(columns, count - placed)
            for column in range(used):
                self.mim_unit(x + column * (width + gap), cy, width, length)
            placed += used
            self.box("m4", x + 0.2, cy + length / 2 - 0.5, spine + 1.0, cy + length / 2 + 0.5)
        self.box("m4", spine, base + length / 2 - 0.5, spine + 1.0, base + (rows - 1) * (length + gap) + length / 2 + 0.5)
        self.links.append((top_net, "m4", base + length / 2, spine + 1.0))
        return base + height + 0.3 - y

    def mim_pair(self, x, y, count, side, first, second, gap=2.0):
        """Two capacitors of count units each in one line, ABBA, each unit on its own
        bottom plate. first and second are (top net, bottom net). Returns the height used."""
        pattern = ("ABBA" * count)[:2 * count]
        pitch = side + gap
        span = 2 * count * pitch - gap
        base = y + 6.0
        straps = {"A": (base + side + 4.6, base + side + 2.0), "B": (y + 0.5, y + 3.1)}
        for number, which in enumerate(pattern):
            ux = x + number * pitch
            self.mim_unit(ux, base, side, side)
            self.box("m3", ux - 0.2, base - 0.2, ux + side + 0.2, base + side + 0.2)
            top_strap, bottom_strap = straps[which]
            if which == "A":
                self.box("m4", ux + side - 2.0, base + side - 0.2, ux + side - 1.0, top_strap + 0.5)
                self.box("m3", ux + 1.0, base + side, ux + 2.0, bottom_strap + 0.5)
            else:
                self.box("m4", ux + side - 2.0, top_strap - 0.5, ux + side - 1.0, base + 0.2)
                self.box("m3", ux + 1.0, bottom_strap - 0.5, ux + 2.0, base)
        for which, (top_net, bottom_net) in (("A", first), ("B", second)):
            top_strap, bottom_strap = straps[which]
            self.box("m4", x, top_strap - 0.5, x + span + 3.0, top_strap + 0.5)
            self.box("m3", x, bottom_strap - 0.5, x + span + 1.0, bottom_strap + 0.5)
            self.box("m4", x + span, bottom_strap - 0.5, x + span + 3.0, bottom_strap + 0.5)
            self.via3_row(x + span, x + span + 1.0, bottom_strap)
            self.links.append((top_net, "m4", top_strap, x + span + 3.0))
            self.links.append((bottom_net, "m4", bottom_strap, x + span + 3.0))
        return straps["A"][0] + 0.5 - y

    def mim_grid(self, x, y, pattern, side, nets, gap=2.0, channel=5.6):
        """Two interleaved capacitors, one unit of side per letter of pattern (a
        string per line, bottom line first; A, B or a space). nets gives each
        letter's (top net, bottom net). Each line takes A from the strap channel on
        one side and B from the other, alternately, so that each channel between
        two lines carries one capacitor's pair of straps. Returns the height used."""
        pitch = side + gap
        span = max(len(line) for line in pattern) * pitch - gap
        right = x + span + 1.0
        lines = len(pattern)
        for number, line in enumerate(pattern):
            base = y + channel + number * (side + channel)
            for column, which in enumerate(line):
                if which == " ":
                    continue
                ux = x + column * pitch
                self.mim_unit(ux, base, side, side)
                self.box("m3", ux - 0.2, base - 0.2, ux + side + 0.2, base + side + 0.2)
                if (which == "A") == (number % 2 == 0):
                    strap = base + side
                    self.box("m3", ux + 1.0, base + side, ux + 2.0, strap + 2.5)
                    self.box("m4", ux + side - 2.0, base + side - 0.5, ux + side - 1.0, strap + 4.5)
                else:
                    strap = base - channel
                    self.box("m3", ux + 1.0, strap + 1.5, ux + 2.0, base)
                    self.box("m4", ux + side - 2.0, strap + 3.5, ux + side - 1.0, base + 0.5)
        for number in range(lines + 1):
            strap = y + number * (side + channel)
            above = pattern[number] if number < lines else ""
            below = pattern[number - 1] if number else ""
            used = {which for which in "AB" if (which == "A") == (number % 2 == 1)}
            if not any(which in above + below for which in used):
                continue
            top_net, bottom_net = nets[used.pop()]
            self.box("m3", x, strap + 1.5, right, strap + 2.5)
            self.box("m4", right - 1.0, strap + 1.5, right + 2.0, strap + 2.5)
            self.via3_row(right - 1.0, right, strap + 2.0)
            self.box("m4", x, strap + 3.5, right + 2.0, strap + 4.5)
            self.links.append((bottom_net, "m4", strap + 2.0, right + 2.0))
            self.links.append((top_net, "m4", strap + 4.0, right + 2.0))
        return lines * (side + channel) + channel

    # CHANNEL
    # One met3 trunk for every port and every net with more than one bus or strap,
    # on tracks left of x = 0. Nets whose spans do not overlap share a track.
    def plan_channel(self, ports):
        """Assigns the trunks to tracks and returns the channel's left edge."""
        pieces = {net: len(found) for net, found in self.buses.items()}
        for net, *_ in self.links:
            pieces[net] = pieces.get(net, 0) + 1
        self.trunked = [net for net in pieces if pieces[net] > 1 or net in ports]
        # a port that no device uses still gets its pin, so that LVS reads a
        # schematic slip as drawn rather than the script stopping
        self.trunked += [net for net in ports if net not in pieces]
        self.spans = {}
        for net in self.trunked:
            ys = [centre for _, centre, *_ in self.buses.get(net, [])] + [y for name, _, y, _ in self.links if name == net]
            ys = ys or [0.0]
            self.spans[net] = (min(ys) - 1.5, max(ys) + 1.5)
        tracks = []
        track_of = {}
        for net in sorted(self.trunked, key=lambda name: self.spans[name][0]):
            low, high = self.spans[net]
            for number, used in enumerate(tracks):
                if all(high < start or low > end for start, end in used):
                    used.append((low, high))
                    track_of[net] = number
                    break
            else:
                tracks.append([(low, high)])
                track_of[net] = len(tracks) - 1
        self.tracks = len(tracks)
        self.trunk_x = {net: -3.0 - number * TRACK for net, number in track_of.items()}
        return -3.0 - len(tracks) * TRACK

    def place(self, cell, x, y, first_link, mirror=False):
        """Places a cell drawn apart into the top cell, flattened, with the links it added."""
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.top.flatten(-1, True)
        moved = [(net, layer, y + where, x - along if mirror else x + along)
                 for net, layer, where, along in self.links[first_link:]]
        self.links = self.links[:first_link] + moved

    def draw_channel(self, ports):
        for net in self.trunked:
            x = self.trunk_x[net]
            width = 1.6 if net in ("vdd", "vss") else 1.2
            low, high = self.spans[net]
            self.box("m3", x - width / 2, low + 1.0, x + width / 2, high - 1.0)
        for net, pieces in self.buses.items():
            for _, centre, width, x1, x2 in pieces:
                if net in self.trunk_x:
                    x1 = self.trunk_x[net] - 0.3
                    self.centred("via2", self.trunk_x[net], centre, 0.2, 0.2)
                self.box("m2", x1, centre - width / 2, x2, centre + width / 2)
        for net, layer, y, x in self.links:
            xt = self.trunk_x[net]
            if layer == "m1":
                self.box("m1", xt - 0.3, y - 0.185, x + 0.3, y + 0.185)
                self.centred("via1", xt, y, 0.15, 0.15)
                self.centred("m2", xt, y, 0.5, 0.5)
                self.centred("via2", xt, y, 0.2, 0.2)
            elif x < xt:
                self.box("m4", x - 0.3, y - 0.5, xt + 0.5, y + 0.5)
                self.centred("via3", xt, y, 0.2, 0.2)
            else:
                self.box("m4", xt - 0.5, y - 0.5, x + 0.3, y + 0.5)
                self.centred("via3", xt, y, 0.2, 0.2)

        # port labels
        for net in ports:
            x = self.trunk_x[net]
            low, high = self.spans[net]
            label_y = (low + high) / 2
            self.centred("m3pin", x, label_y, 0.6, 0.6)
            self.top.shapes(self.index["m3text"]).insert(db.DText(net, db.DTrans(x, label_y)))

    def write(self, output):
        output.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(output))
        return self.top.dbbox()


# The rows of a section from the bottom up: the resistors' pockets, the five
# gate drivers and the amplifier. Returns the top of the last row.
def device_rows(canvas, section, split):
    y = canvas.row(0.0, 0.0, pocket_islands(section.resistors), pocket=True, group_gap=3.0,
                   top_tap=("n", "vdd")) + 2.0
    for switch in ("xg6", "xg7", "xg8", "xg9", "xg10"):
        y = canvas.row(0.0, y, driver_islands(section.switches[switch])) + 2.0
    return amplifier(canvas, section.amp, y, split)


# C1's two halves, C2p and C2n as unit arrays, and the one unit side they share.
def section_capacitors(section):
    c1a, c1b, c2p, c2n = (unit_capacitors(section.devices, name) for name in ("xc1a", "xc1b", "xc2p", "xc2n"))
    assert c2p[:2] == c2n[:2] and c1a[1] == c1b[1] == c2p[1]
    return c1a, c1b, c2p, c2n, c2p[1]


# AMPLIFIER
# fd_amp and fd_amp_lite are drawn alike: the ib mirrors in one row, loads,
# input and CMFB pairs interdigitated with dummies, first-stage loads one island
# per finger pair, the output stage with the trim loads, then the poly resistors.
# split names the pairs drawn over more than one row.
def amplifier(canvas, amp, y, split):
    def rows_of(name):
        return split.get(name, 1)

    # pmos current sources, L = 1
    w, l, n = fingers(amp, "xtail_a")
    row = [paired("p", w, l, ["xtail_a"] * (n // 2) + ["xtail_b"] * (fingers(amp, "xtail_b")[2] // 2), amp, "vdd")]
    count = fingers(amp, "xcmfb_tail")[2]
    row.append(chain("p", amp, ["xreference"] + ["xcmfb_tail"] * count + ["xnbias_source"], "vdd"))
    row.append(chain("p", amp, ["xdetect"], "vdd"))          # start-up guard's detector, in the same n-well
    y = canvas.row(0.0, y, row) + 2.0
    for item in matched("p", amp, "xload_p", "xload_n", "vdd", ("vdd", "vdd"), rows_of("xload_p")):
        y = canvas.row(0.0, y, [item]) + 2.0

    # input pair and CMFB pair, each in an n-well of its own source
    rows = [[item] for item in matched("p", amp, "xinput_p", "xinput_n", "xamp_tail", ("xamp_tail", "xamp_tail"),
                                       rows_of("xinput_p"))]
    rows[-1] += matched("p", amp, "xcmfb_sense", "xcmfb_ref", "xamp_cmfb_tail", ("xamp_cmfb_tail", "xamp_cmfb_tail"))
    for row in rows:
        y = canvas.row(0.0, y, row) + 2.0

    # first-stage loads
    rows = per_pair("n", amp, "xfixed_p", "xfixed_n", "vss", ("vss", "vss"), rows_of("xfixed_p"))
    rows[-1].append(chain("n", amp, ["xnbias_replica"], "vss"))
    for row in rows:
        y = canvas.row(0.0, y, row) + 2.0

    # output stage, trim loads and CMFB mirror
    w, l, n = fingers(amp, "xdriver_p")
    row = [paired("n", w, l, abba("xdriver_p", "xdriver_n", n // 2), amp, "vss")]
    w, l, n = fingers(amp, "xtrim_p")
    row.append(paired("n", w, l, abba("xtrim_p", "xtrim_n", n // 2), amp, "vss"))
    row.append(chain("n", amp, ["xcmfb_mirror", "xcmfb_diode"], "vss"))
    # the start-up guard's standard-threshold devices, a tap group of their own outside lvtn
    for name in ("xkill", "xkill_rest"):
        row.append(dict(chain("n", amp, [name], "vss"), lvt=False, well="standard"))
    y = canvas.row(0.0, y, row) + 2.0

    polys = [(name, data["w"], data["l"], data["nets"][:2]) for name, data in amp.items()
             if data["model"] == POLY_RESISTOR]
    return canvas.resistors(0.0, y, polys)


# SERIES RUNS, LYING RESISTORS AND FIXED CELLS
class BlockDrawing(Drawing):
    """A Drawing with the resistor runs and kit cells of the blocks beside the sections."""

    def segment(self, x, y, width, length, lying=False):
        """One res_high_po body with its two heads, lower left corner at x, y. A lying
        segment runs along x, with its heads at the left and right ends."""
        def box(layer, across1, along1, across2, along2):
            if lying:
                self.box(layer, x + along1, y + across1, x + along2, y + across2)
            else:
                self.box(layer, x + across1, y + along1, x + across2, y + along2)

        for low in (0.0, 2.08 + length):
            for centre in spread(width, 0.19, 0.71, 0.275 if width > 0.9 else 0.0):
                box("licon", centre - 0.095, low + 0.08, centre + 0.095, low + 2.0)
            box("li", 0.0, low - (0.08 if low else 0.0), width, low + 2.08 + (0.0 if low else 0.08))
            box("m1", 0.02, low + 0.03, width - 0.02, low + 2.05)
            for across in spread(width, 0.17, 0.36, 0.06):
                for along in spread(2.08, 0.17, 0.36, 0.06):
                    box("mcon", across - 0.085, low + along - 0.085, across + 0.085, low + along + 0.085)
        box("poly", 0.0, 0.0, width, 4.16 + length)
        box("polyres", 0.0, 2.08, width, 2.08 + length)

    def implants(self, x1, y1, x2, y2):
        self.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        self.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
        self.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)

    def series_run(self, x0, floor, segments, outside, dummy, gap=2.0, across=()):
        """Segments of one series string side by side on one baseline, joined at
        alternate ends by met1, with a dummy segment of the first one's size on the
        dummy net at each end. Joins on nets in outside get a strap to a met2 bus.
        Nets in across, in order from the foot up, get theirs over the bodies.
        Returns the base of the bodies and the top of what the run used."""
        row = len(self.row_tops)
        widths = {width for _, width, _, _ in segments}
        assert len(widths) == 1, widths
        width, = widths
        first = segments[0][2]
        heads = [(dummy, dummy, first)]
        for number, (name, _, length, nets) in enumerate(segments):
            low, high = nets if number % 2 == 0 else nets[::-1]
            if number:
                assert (heads[-1][1] if number % 2 else heads[-1][0]) == nets[0], name
            heads.append((low, high, length))
        heads.append((dummy, dummy, first))
        pitch = width + gap
        tallest = max(length for _, _, length in heads)

        def joined(number, side):
            net = heads[number][side]
            return number + 1 < len(heads) and heads[number + 1][side] == net and net != dummy

        exits = [{}, {}]            # bottom and top: net -> (x, head top) of its straps
        crossing = {}               # net -> (x, side, length, head x) of straps over the bodies
        for side in (0, 1):
            for number, head in enumerate(heads):
                net = head[side]
                if number and joined(number - 1, side):
                    continue
                x = x0 + number * pitch
                if net in across:
                    # a lone head takes its strap in the gap toward the dummy, off the body
                    if joined(number, side) or number == len(heads) - 2:
                        xs = x + width + gap / 2
                    else:
                        xs = x - gap / 2
                    crossing.setdefault(net, []).append((xs, side, head[2], x))
                elif net in outside or net == dummy:
                    exits[side].setdefault(net, []).append(
                        (x + width + gap / 2 if joined(number, side) else x + width / 2, head[2]))
        below, above = list(exits[0]), list(exits[1])
        y0 = floor + self.stack_height(below) + 1.2
        top = y0 + 4.16 + tallest
        for number, head in enumerate(heads):
            x = x0 + number * pitch
            self.segment(x, y0, width, head[2])
            if joined(number, 0):
                self.box("m1", x + width - 0.02, y0 + 0.03, x + pitch + 0.02, y0 + 2.05)
            if joined(number, 1):
                lows = (y0 + 2.08 + head[2], y0 + 2.08 + heads[number + 1][2])
                self.box("m1", x + width - 0.02, min(lows) + 0.03, x + pitch + 0.02, max(lows) + 2.05)
        self.implants(x0, y0, x0 + len(heads) * pitch - gap, top)

        y = y0 - 1.2
        for net in below:
            bus = self.wide.get(net, 0.4)
            centre = y - bus / 2
            y -= bus + BUS_PITCH
            for xs, _ in exits[0][net]:
                self.box("m1", xs - 0.13, centre - 0.16, xs + 0.13, y0 + 0.5)
                self.centred("via1", xs, centre, 0.15, 0.15)
            self.bus(net, row, centre, bus, min(xs for xs, _ in exits[0][net]), max(xs for xs, _ in exits[0][net]))
        y = top + 1.2
        for net in above:
            bus = self.wide.get(net, 0.4)
            centre = y + bus / 2
            y += bus + BUS_PITCH
            for xs, length in exits[1][net]:
                self.box("m1", xs - 0.13, y0 + 3.66 + length, xs + 0.13, centre + 0.16)
                self.centred("via1", xs, centre, 0.15, 0.15)
            self.bus(net, row, centre, bus, min(xs for xs, _ in exits[1][net]), max(xs for xs, _ in exits[1][net]))

        # buses over the bodies, where met2 is free
        level = y0 + 2.58
        for net in (net for net in across if net in crossing):
            bus = self.wide.get(net, 0.4)
            centre = level + bus / 2
            level += bus + BUS_PITCH
            for xs, side, length, x in crossing[net]:
                head = (y0 + 0.03, y0 + 2.05) if side == 0 else (y0 + 2.11 + length, y0 + 4.13 + length)
                if not x < xs < x + width:
                    self.box("m1", min(xs - 0.13, x + width - 0.02), head[0], max(xs + 0.13, x + 0.02), head[1])
                if side == 0:
                    self.box("m1", xs - 0.13, y0 + 0.5, xs + 0.13, centre + 0.16)
                else:
                    self.box("m1", xs - 0.13, centre - 0.16, xs + 0.13, y0 + 3.66 + length)
                self.centred("via1", xs, centre, 0.15, 0.15)
            self.bus(net, row, centre, bus, min(xs for xs, *_ in crossing[net]), max(xs for xs, *_ in crossing[net]))
        assert level < y0 + 2.08 + tallest, "buses over the bodies overflow them"
        self.row_tops.append(y)
        return y0, y

    def lying_run(self, x0, y0, segments, gap=2.0):
        """Lying segments stacked upward from y0, each joined by met1 to the one
        below where they share a net. Returns (left net, right net, centre y,
        left head x, right head x) for each."""
        placed = []
        y = y0
        for name, width, length, nets in segments:
            left, right = nets
            if placed and left == placed[-1][1]:
                left, right = right, left
            x_right = x0 + 2.08 + length + 1.04
            if placed:
                previous = placed[-1]
                if left == previous[0]:
                    self.box("m1", x0 + 0.03, previous[2], x0 + 2.05, y + width / 2)
                elif right == previous[1]:
                    self.box("m1", x_right - 1.01, previous[2], x_right + 1.01, y + width / 2)
            self.segment(x0, y, width, length, lying=True)
            placed.append((left, right, y + width / 2, x0 + 1.04, x_right))
            y += width + gap
        longest = max(length for _, _, length, _ in segments)
        self.implants(x0, y0, x0 + 4.16 + longest, y - gap)
        return placed

    def exit(self, net, x, y):
        """A via from met1 at x, y to a met2 bus of net that runs to its trunk."""
        self.centred("via1", x, y, 0.15, 0.15)
        self.bus(net, len(self.row_tops), y, 0.4, x, x)

    def fixed_cell(self, path, x, y, skip=((236, 0),)):
        """Copies the shapes of a kit cell's GDS into the top cell at x, y, without its labels."""
        kit = db.Layout()
        kit.read(str(path))
        cell = kit.top_cell()
        shift = db.DVector(x, y).to_itype(self.layout.dbu)
        for index in kit.layer_indexes():
            info = kit.get_info(index)
            if (info.layer, info.datatype) in skip:
                continue
            shapes = db.Region(cell.begin_shapes_rec(index))
            if not shapes.is_empty():
                self.top.shapes(self.layout.layer(info.layer, info.datatype)).insert(shapes.moved(shift))
        return cell.dbbox().moved(db.DVector(x, y))


class Widths(dict):
    """Bus widths by net, with a default of its own for the nets not listed."""

    def __init__(self, widths, default):
        super().__init__(widths)
        self.default = default

    def get(self, net, default=None):
        return super().get(net, self.default)
