import sys
from pathlib import Path

import klayout.db as db

import drawing
from drawing import ROOT, snap

LEAVES = ("xs1", "xs2", "xs3", "xloop", "xbias")
TOP_LAYERS = {"m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "m4pin": (71, 16), "m4text": (71, 5)}
PAIRS = [("inp", "inn"), ("a1p", "a1n"), ("a2p", "a2n"), ("outp", "outn")]
SUPPLY_DROPS = 3                # m5 straps from every leaf's vdd and vss trunks
M5_WIDTH, M5_SPACE = 1.6, 1.6
M4_WIDTH, M4_SPACE = 1.2, 0.5
SUPPLY_WIDTH = 2.6
PAD4 = 1.2                      # m4 under a via3 and via4 stack
GAP = 5.0                       # between blocks in a column, and around the spine
FOOT = 9.0                      # below the lowest block, for the pins and the vss bar

# The spine's lines from left to right. vtune runs between two vss lines, and
# each pair of a differential net lies side by side.
SPINE = (["vdd", "ch0", "ch1", "ch2", "ch3", "ch4", "trim0", "trim1", "trim2", "trim3",
          "iref", "ibloop", "ib1", "ib2", "ib3", "vcm"]
         + [net for pair in PAIRS for net in pair] + ["vss_shield", "vtune", "vss"])


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def square(x, y, side):
    return box(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def apart(first, second, space):
    """True when two boxes keep at least space between them."""
    return (first.right + space <= second.left or second.right + space <= first.left
            or first.top + space <= second.bottom or second.top + space <= first.bottom)


def overlap(first, second):
    return (first.left < second.right and second.left < first.right
            and first.bottom < second.top and second.bottom < first.top)


# NETLIST
ports, instances = drawing.subcircuit("tatrim")
leaves = {name: instances[name] for name in LEAVES}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tatrim")
index = {name: layout.layer(*number) for name, number in {**drawing.LAYERS, **TOP_LAYERS}.items()}


class Block:
    """One leaf GDS copied into the layout, its pins as met3 trunks in its own coordinates."""

    def __init__(self, instance):
        self.instance = instance
        self.cell_name = leaves[instance]["model"]
        source = db.Layout()
        source.read(str(ROOT / "build/gds" / f"{self.cell_name}.gds"))
        leaf_top = source.top_cell()
        self.cell = layout.create_cell(self.cell_name)
        self.cell.copy_tree(leaf_top)
        self.box = self.cell.dbbox()
        leaf_ports, devices = drawing.subcircuit(self.cell_name)
        nets = dict(zip(leaf_ports, leaves[instance]["nets"]))
        # a port that no device of the leaf uses (the bias's vdd) is left alone
        used = {net for data in devices.values() for net in data["nets"]}
        trunks = db.Region(leaf_top.begin_shapes_rec(source.find_layer(70, 20))).merged()
        self.pins = {}
        for shape in leaf_top.shapes(source.find_layer(70, 5)).each():
            text = shape.text
            probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            found = list(trunks.interacting(probe).each())
            assert len(found) == 1, (self.cell_name, text.string)
            if text.string in used:
                self.pins[nets[text.string]] = found[0].bbox().to_dtype(source.dbu)
        self.m4 = db.Region(leaf_top.begin_shapes_rec(source.find_layer(71, 20))) if source.find_layer(71, 20) is not None else db.Region()
        self.x = self.y = 0.0

    def place(self, x, y):
        """Puts the lower left corner of the leaf's outline at x, y."""
        self.x, self.y = snap(x - self.box.left), snap(y - self.box.bottom)
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DVector(self.x, self.y))))

    def trunk(self, net):
        return self.pins[net].moved(db.DVector(self.x, self.y))


blocks = {instance: Block(instance) for instance in LEAVES}
q193, q071, q052, loop, bias = (blocks[name] for name in LEAVES)


# FLOORPLAN
# q193 heads the left column and q071 the right one, so that a1p and a1n stay
# short. The loop goes under q193 or under q052, whichever gives the smaller
# outline, and the bias under the shorter column.
def floorplan(loop_left):
    left = [q193] + ([loop] if loop_left else [])
    right = [q071, q052] + ([] if loop_left else [loop])
    heights = [sum(block.box.height() for block in column) + GAP * (len(column) - 1) for column in (left, right)]
    shorter = 0 if heights[0] < heights[1] else 1
    (left, right)[shorter].append(bias)
    heights[shorter] += GAP + bias.box.height()
    spine = 2 * GAP + sum(M4_WIDTH + M4_SPACE for _ in SPINE) + 2 * (SUPPLY_WIDTH - M4_WIDTH)
    widths = [max(block.box.width() for block in column) for column in (left, right)]
    area = (widths[0] + spine + widths[1]) * (FOOT + max(heights))
    return area, left, right, widths, spine, max(heights)


_, left, right, widths, spine_width, height = min((floorplan(choice) for choice in (True, False)), key=lambda plan: plan[0])
ceiling = FOOT + height
for column, align in ((left, "right"), (right, "left")):
    y = ceiling
    for block in column:
        y -= block.box.height()
        x = widths[0] - block.box.width() if align == "right" else widths[0] + spine_width
        block.place(x, y)
        y -= GAP
leaf_m4 = db.Region()
for block in blocks.values():
    leaf_m4 += block.m4.moved(db.Vector(int(round(block.x / layout.dbu)), int(round(block.y / layout.dbu))))
leaf_m4.merge()

x = widths[0] + GAP + SUPPLY_WIDTH / 2
spine_x = {}
for net in SPINE:
    wide = net in ("vdd", "vss")
    if wide and spine_x:
        x += (SUPPLY_WIDTH - M4_WIDTH) / 2
    spine_x[net] = snap(x)
    x += M4_WIDTH + M4_SPACE + ((SUPPLY_WIDTH - M4_WIDTH) / 2 if wide else 0)


# ROUTES
# Every leaf pin is reached by a via3 and via4 stack on its trunk, an optional
# jog along the trunk's x, and a met5 run to its net's spine line on met4.
class Router:
    def __init__(self):
        self.m5 = []            # (net, box)
        self.m4 = []            # (net, box) drawn at the top level inside leaves
        self.routes = {}        # net -> list of connections

    def clear(self, net, m5, m4):
        # shapes of one net either overlap or keep the spacing, to avoid notches
        def fits(other, shape, mine, space):
            return apart(shape, mine, space) or (other == net and overlap(shape, mine))

        if not all(fits(other, shape, mine, M5_SPACE) for other, shape in self.m5 for mine in m5):
            return False
        if not all(fits(other, shape, mine, 0.3) for other, shape in self.m4 for mine in m4):
            return False
        for mine in m4:
            probe = db.Region(mine.enlarged(0.3, 0.3).to_itype(layout.dbu))
            if not (probe & leaf_m4).is_empty():
                return False
        return True

    def shapes(self, net, x, y_drop, y_line, jog):
        end = spine_x[net]
        direction = 1 if end > x else -1
        m5 = [square(x, y_line, M5_WIDTH), box(x, y_line - M5_WIDTH / 2, end + 0.8 * direction, y_line + M5_WIDTH / 2)]
        m4 = [square(x, y_drop, PAD4)]
        if y_line != y_drop:
            if jog == "m5":
                m5.append(box(x - M5_WIDTH / 2, y_drop, x + M5_WIDTH / 2, y_line))
                m5.append(square(x, y_drop, M5_WIDTH))
            else:
                m4.append(box(x - 0.3, y_drop, x + 0.3, y_line))
                m4.append(square(x, y_line, PAD4))
        return m5, m4

    def connect(self, net, block, preferred=None, shield=False, exact=None):
        """Routes one pin. exact = (y_drop, y_line, jog) forces a route, else the nearest free one."""
        trunk = block.trunk(net)
        side = "left" if block in left else "right"
        x = snap(trunk.center().x)
        low, high = trunk.bottom + 0.3, trunk.top - 0.3
        if exact:
            candidates = [exact]
        else:
            start = snap(min(max(preferred if preferred is not None else trunk.center().y, low), high))
            candidates = []
            for step in range(0, 1200):
                for sign in (1, -1):
                    y_line = snap(start + sign * 0.5 * step)
                    y_drop = snap(min(max(y_line, low), high))
                    candidates += [(y_drop, y_line, "m5"), (y_drop, y_line, "m4")] if y_drop != y_line else [(y_drop, y_line, "m5")]
        for y_drop, y_line, jog in candidates:
            if not FOOT / 2 < y_line < ceiling:
                continue
            m5, m4 = self.shapes(net, x, y_drop, y_line, jog)
            extra = []
            if shield:
                # the shields stop short of the pad, so that a jog passes them
                anchor = spine_x["vss_shield"] if side == "left" else spine_x["vss"]
                direction = 1 if anchor > x else -1
                for offset in (-1, 1):
                    ys = y_line + offset * (M5_WIDTH + M5_SPACE)
                    extra.append(box(x + 2.4 * direction, ys - M5_WIDTH / 2, anchor + 0.8 * direction, ys + M5_WIDTH / 2))
                if not self.clear("vss", extra, []) or not all(apart(a, b, M5_SPACE) for a in extra for b in m5):
                    continue
            if not self.clear(net, m5, m4):
                continue
            self.m5 += [(net, shape) for shape in m5] + [("vss", shape) for shape in extra]
            self.m4 += [(net, shape) for shape in m4]
            route = {"net": net, "x": x, "y_drop": y_drop, "y_line": y_line, "jog": jog, "side": side,
                     "block": block, "m5": m5, "m4": m4, "shields": extra}
            self.routes.setdefault(net, []).append(route)
            return route
        raise RuntimeError(f"no free route for {net} of {block.instance}")

    def remove(self, route):
        self.routes[route["net"]].remove(route)
        self.m5 = [(net, shape) for net, shape in self.m5 if not any(shape is mine for mine in route["m5"] + route["shields"])]
        self.m4 = [(net, shape) for net, shape in self.m4 if not any(shape is mine for mine in route["m4"])]

    def length(self, net):
        """Path length of a net's routes between its ends: jogs, met5 runs and the spine line."""
        routes = self.routes[net]
        total = 0.0
        for route in routes:
            total += abs(route["y_line"] - route["y_drop"]) + abs(spine_x[net] - route["x"])
        ys = [route["y_line"] for route in routes] + ([0.0] if net in ports else [])
        return total + max(ys) - min(ys)


router = Router()
users = {}
for instance in LEAVES:
    for net in blocks[instance].pins:
        users.setdefault(net, []).append(blocks[instance])
routed = [net for net in users if net in ports or len(users[net]) > 1]
assert set(routed) <= set(SPINE) | {"vss"}, set(routed) - set(SPINE)

# stubs first, since their y is fixed, then the pairs, vtune and the rest
def stub(net, block):
    trunk = block.trunk(net)
    return trunk.height() < 2.0

order = sorted(((net, block) for net in routed if net not in ("vdd", "vss") for block in users[net]),
               key=lambda item: (not stub(*item), item[0] != "vtune"))
for net, block in order:
    router.connect(net, block, shield=(net == "vtune"))

# SUPPLY STRAPS
for net in ("vdd", "vss"):
    for block in users[net]:
        trunk = block.trunk(net)
        drops = SUPPLY_DROPS if trunk.height() > 20 else 1
        for number in range(drops):
            router.connect(net, block, preferred=trunk.bottom + trunk.height() * (number + 0.5) / drops)


# MATCHED PAIRS
# Each pair is made equal by moving the outer end of one net, or of both
# together: a long trunk's drop moves along it, a stub's run jogs by half.
def end_of(net):
    routes = sorted(router.routes[net], key=lambda route: route["y_line"])
    return routes[-1], 1


def moves(route, direction, amount):
    trunk = route["block"].trunk(route["net"])
    moved = snap(route["y_drop"] + direction * amount)
    if route["y_line"] == route["y_drop"] and trunk.bottom + 0.3 <= moved <= trunk.top - 0.3:
        yield moved, moved, "m5"
    for jog in ("m5", "m4"):
        yield route["y_drop"], snap(route["y_line"] + direction * amount / 2), jog


def shifted(net, amount):
    """Reroutes a net's outer end to add amount to its length; the route, or None."""
    if abs(amount) < 0.004:
        return router.routes[net][-1]
    route, direction = end_of(net)
    router.remove(route)
    for option in moves(route, direction, amount):
        try:
            return router.connect(net, route["block"], exact=option, shield=False)
        except RuntimeError:
            continue
    router.connect(net, route["block"], exact=(route["y_drop"], route["y_line"], route["jog"]))
    return None


def equalize(positive, negative):
    difference = router.length(positive) - router.length(negative)
    shorter, longer = (negative, positive) if difference > 0 else (positive, negative)
    for step in range(0, 200):
        for shift in ((0.5 * step, -0.5 * step) if step else (0.0,)):
            before = {net: (end_of(net)[0]) for net in (shorter, longer)}
            saved = {net: (before[net]["y_drop"], before[net]["y_line"], before[net]["jog"]) for net in before}
            first = shifted(longer, shift)
            second = shifted(shorter, abs(difference) + shift) if first else None
            if first and second and abs(router.length(positive) - router.length(negative)) < 0.01:
                return
            for net in (shorter, longer):
                route = end_of(net)[0]
                if (route["y_drop"], route["y_line"], route["jog"]) != saved[net]:
                    router.remove(route)
                    router.connect(net, route["block"], exact=saved[net])
    raise RuntimeError(f"{positive} and {negative} cannot be matched")


for positive, negative in PAIRS:
    equalize(positive, negative)


# DRAWING
def draw(layer, shape):
    top.shapes(index[layer]).insert(shape)


for net, shape in router.m5:
    draw("m5", shape)
for net, shape in router.m4:
    draw("m4", shape)
vias = []


def via4(x, y):
    """A via4 unless one of the same metal shapes is already within reach."""
    if all(abs(x - other_x) >= 1.6 or abs(y - other_y) >= 1.6 for other_x, other_y in vias):
        vias.append((x, y))
        draw("via4", square(x, y, 0.8))


for net, routes in router.routes.items():
    for route in routes:
        x, y_drop, y_line = route["x"], route["y_drop"], route["y_line"]
        draw("via3", square(x, y_drop, 0.2))
        via4(x, y_line if route["jog"] == "m4" else y_drop)
        via4(spine_x[net], y_line)
        for shield in route["shields"]:
            anchor = spine_x["vss_shield"] if route["side"] == "left" else spine_x["vss"]
            via4(anchor, shield.center().y)

# spine lines, each from its lowest to its highest run, port lines down to the edge
spans = {}
for net, routes in router.routes.items():
    ys = [route["y_line"] for route in routes]
    spans[net] = [min(ys), max(ys)]
for route in router.routes["vtune"]:
    for shield in route["shields"]:
        key = "vss_shield" if route["side"] == "left" else "vss"
        spans.setdefault(key, [shield.center().y] * 2)
        spans[key] = [min(spans[key][0], shield.center().y), max(spans[key][1], shield.center().y)]
spans["vss_shield"][0] = 0.0
for net in ports:
    spans[net][0] = 0.0
for net, (low, high) in spans.items():
    width = SUPPLY_WIDTH if net in ("vdd", "vss") else M4_WIDTH
    draw("m4", box(spine_x[net] - width / 2, max(low - 0.6, 0.0), spine_x[net] + width / 2, high + 0.6))

# The shield line meets vss under the last runs, across vtune on met5.
bar = FOOT / 2 - 2.5
draw("m5", box(spine_x["vss_shield"] - 0.8, bar - M5_WIDTH / 2, spine_x["vss"] + 0.8, bar + M5_WIDTH / 2))
for net in ("vss_shield", "vss"):
    via4(spine_x[net], bar)

# PINS
for net in ports:
    width = SUPPLY_WIDTH if net in ("vdd", "vss") else M4_WIDTH
    pin = box(spine_x[net] - width / 2, 0.0, spine_x[net] + width / 2, width)
    draw("m4pin", pin)
    top.shapes(index["m4text"]).insert(db.DText(net, db.DTrans(db.DVector(spine_x[net], width / 2))))

output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/tatrim.gds"
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
outline = top.dbbox()
print(f"tatrim: {outline.width():.1f} x {outline.height():.1f} um, {outline.area() / 1e6:.4f} mm2, "
      f"loop {'left' if loop in left else 'right'}, spine {spine_width:.1f} um -> {output}")
for positive, negative in PAIRS:
    print(f"  {positive}/{negative}: {router.length(positive):.2f} um each")
