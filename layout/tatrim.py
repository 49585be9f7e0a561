import sys
from pathlib import Path

import klayout.db as db

import drawing
from drawing import ROOT, snap

LEAVES = ("xs1", "xs2", "xs3", "xloop", "xbias")
TOP_LAYERS = {"m4": (71, 20), "via3": (70, 44), "via4": (71, 44), "m5": (72, 20), "m4pin": (71, 16), "m4text": (71, 5)}
PAIRS = [("inp", "inn"), ("a1p", "a1n"), ("a2p", "a2n"), ("outp", "outn")]
SUPPLY_DROPS = 3                # m5 straps from every long vdd and vss trunk
M5_WIDTH, M5_SPACE = 1.6, 1.6
M4_WIDTH, M4_SPACE = 1.2, 0.5
SUPPLY_WIDTH = 2.6
PAD4 = 1.2                      # m4 under a via3 and via4 stack
GAP = 5.0                       # between blocks, and between blocks and the spine
EDGE = 7.0                      # above the highest block, for the pins and the vss bar

# The spine's lines from left to right, with the loop's nets every other line
# so that their met5 risers from the loop keep their spacing. The loop's nets
# go in the order of their runs from the top down, so that no run crosses
# another's riser. vtune lies between two vss lines and each pair side by side.
# A free track after every pair keeps the coupling of its two lines alike.
SPINE = ["vdd", "ch0", "ibloop", "ch1", "vcm", "ch2", "trim3", "ch3", "trim2", "ch4", "trim1", "iref", "trim0",
         "ib1", "ib2", "ib3", None] + [net for pair in PAIRS for net in (*pair, None)] + ["vss_shield", None, "vtune", None, "vss"]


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
# The assembly holds the drawn filter alone, as its LVS copy does.
sys.path.insert(0, str(ROOT))
from tools.lvs_schematic import without_estimates  # noqa: E402

ports, instances = drawing.subcircuit("tatrim", without_estimates((ROOT / "circuits/tatrim.sp").read_text()))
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
        m4 = source.find_layer(71, 20)
        # copied out of the leaf's layout, which the region would otherwise only refer to
        self.m4 = db.Region(leaf_top.begin_shapes_rec(m4)).merged() if m4 is not None else db.Region()
        self.x = self.y = 0.0
        self.side = None

    def place(self, x, y, side):
        """Puts the lower left corner of the leaf's outline at x, y. side is where
        the block lies from the spine: left, right or below."""
        self.x, self.y = snap(x - self.box.left), snap(y - self.box.bottom)
        self.side = side
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(db.DVector(self.x, self.y))))

    def trunk(self, net):
        return self.pins[net].moved(db.DVector(self.x, self.y))


blocks = {instance: Block(instance) for instance in LEAVES}
q193, q071, q052, loop, bias = (blocks[name] for name in LEAVES)

# FLOORPLAN
# The sections in one row in signal order over the loop, with the spine
# between q193 and q071 and the bias above q071. Every pin of the macro sits
# on the top edge at the end of its spine line.
x = GAP + SUPPLY_WIDTH / 2
spine_x = {}
for net in SPINE:
    if net in ("vdd", "vss") and spine_x:
        x += (SUPPLY_WIDTH - M4_WIDTH) / 2
    if net:
        spine_x[net] = snap(x)
    x += M4_WIDTH + M4_SPACE + ((SUPPLY_WIDTH - M4_WIDTH) / 2 if net in ("vdd", "vss") else 0)
spine_width = x - M4_SPACE + GAP

loop.place(0.0, 0.0, "below")
row = loop.box.height() + GAP
spine_left = q193.box.width()
q193.place(0.0, row, "left")
q071.place(spine_left + spine_width, row, "right")
q052.place(spine_left + spine_width + q071.box.width() + GAP, row, "right")
bias.place(spine_left + spine_width, row + q071.box.height() + GAP, "right")
spine_bottom = row - GAP / 2
ceiling = row + max(block.box.height() for block in (q193, q071, q052)) + EDGE
spine_x = {net: snap(spine_left + value) for net, value in spine_x.items()}

leaf_m4 = db.Region()
for block in blocks.values():
    leaf_m4 += block.m4.moved(db.Vector(round(block.x / layout.dbu), round(block.y / layout.dbu)))
leaf_m4.merge()


# ROUTES
# Every leaf pin is reached by a via3 and via4 stack on its trunk, a jog
# along the trunk's x where its own y is taken, and a met5 run to its net's
# spine line on met4. A run from the loop rises on met5 at the line's x to
# the foot of the spine.
class Router:
    def __init__(self):
        self.m5 = []            # (net, box)
        self.m4 = []            # (net, box) drawn at the top level inside leaves
        self.routes = {}        # net -> list of routes

    def clear(self, net, m5, m4, own=()):
        # shapes of one net either overlap or keep the spacing, to avoid notches
        def fits(other, shape, mine, space):
            return apart(shape, mine, space) or (other == net and overlap(shape, mine))

        if not all(fits(other, shape, mine, M5_SPACE) for other, shape in list(self.m5) + list(own) for mine in m5):
            return False
        if not all(fits(other, shape, mine, 0.3) for other, shape in self.m4 for mine in m4):
            return False
        for mine in m4:
            probe = db.Region(mine.enlarged(0.3, 0.3).to_itype(layout.dbu))
            if not (probe & leaf_m4).is_empty():
                return False
        return True

    def shapes(self, net, block, x, y_drop, y_line, jog):
        end = spine_x[net]
        direction = 1 if end > x else -1
        m5 = [square(x, y_line, M5_WIDTH), box(x, y_line - M5_WIDTH / 2, end + 0.8 * direction, y_line + M5_WIDTH / 2)]
        if block.side == "below":
            m5.append(box(end - M5_WIDTH / 2, y_line, end + M5_WIDTH / 2, spine_bottom + 0.8))
        m4 = [square(x, y_drop, PAD4)]
        if y_line != y_drop:
            if jog == "m5":
                m5 += [box(x - M5_WIDTH / 2, y_drop, x + M5_WIDTH / 2, y_line), square(x, y_drop, M5_WIDTH)]
            else:
                m4 += [box(x - 0.3, y_drop, x + 0.3, y_line), square(x, y_line, PAD4)]
        return m5, m4

    def shields(self, block, x, y_line):
        """vss lines on both sides of a vtune run, each to a vss spine line. The
        loop's lower shield rises to the right of vtune's riser, the upper to its left."""
        result = []
        for offset in (-1, 1):
            ys = y_line + offset * (M5_WIDTH + M5_SPACE)
            if block.side == "below":
                anchor = spine_x["vss"] if offset < 0 else spine_x["vss_shield"]
            else:
                anchor = spine_x["vss_shield"] if block.side == "left" else spine_x["vss"]
            direction = 1 if anchor > x else -1
            # the shields stop short of the pad, so that a jog passes them
            result.append(box(x + 2.4 * direction, ys - M5_WIDTH / 2, anchor + 0.8 * direction, ys + M5_WIDTH / 2))
            if block.side == "below":
                result.append(box(anchor - M5_WIDTH / 2, ys, anchor + M5_WIDTH / 2, spine_bottom + 0.8))
        return result

    def candidates(self, trunk, preferred):
        low, high = trunk.bottom + 0.3, trunk.top - 0.3
        start = snap(min(max(preferred if preferred is not None else trunk.center().y, low), high))
        for step in range(0, 1600):
            for sign in ((1, -1) if step else (1,)):
                y_line = snap(start + sign * 0.5 * step)
                y_drop = snap(min(max(y_line, low), high))
                yield y_drop, y_line, "m5"
                if y_drop != y_line:
                    yield y_drop, y_line, "m4"

    def connect(self, net, block, preferred=None, exact=None):
        """Routes one pin: exact = (y_drop, y_line, jog), or else the nearest free route."""
        trunk = block.trunk(net)
        x = snap(trunk.center().x)
        for y_drop, y_line, jog in [exact] if exact else self.candidates(trunk, preferred):
            if not EDGE / 2 < y_line < ceiling - EDGE or (block.side == "below" and y_line > spine_bottom - 2.0):
                continue
            m5, m4 = self.shapes(net, block, x, y_drop, y_line, jog)
            extra = self.shields(block, x, y_line) if net == "vtune" else []
            if extra and not self.clear("vss", extra, [], own=[(net, shape) for shape in m5]):
                continue
            if not self.clear(net, m5, m4):
                continue
            self.m5 += [(net, shape) for shape in m5] + [("vss", shape) for shape in extra]
            self.m4 += [(net, shape) for shape in m4]
            route = {"net": net, "x": x, "y_drop": y_drop, "y_line": y_line, "jog": jog,
                     "block": block, "m5": m5, "m4": m4, "shields": extra}
            self.routes.setdefault(net, []).append(route)
            return route
        raise RuntimeError(f"no free route for {net} of {block.instance}")

    def remove(self, route):
        self.routes[route["net"]].remove(route)
        gone = [id(shape) for shape in route["m5"] + route["m4"] + route["shields"]]
        self.m5 = [(net, shape) for net, shape in self.m5 if id(shape) not in gone]
        self.m4 = [(net, shape) for net, shape in self.m4 if id(shape) not in gone]

    def length(self, net):
        """Path length between a net's ends: jogs, met5 runs, risers and the spine line."""
        total = 0.0
        ys = [ceiling] if net in ports else []
        for route in self.routes[net]:
            total += abs(route["y_line"] - route["y_drop"]) + abs(spine_x[net] - route["x"])
            if route["block"].side == "below":
                total += spine_bottom - route["y_line"]
                ys.append(spine_bottom)
            else:
                ys.append(route["y_line"])
        return total + max(ys) - min(ys)


router = Router()
users = {}
for instance in LEAVES:
    for net in blocks[instance].pins:
        users.setdefault(net, []).append(blocks[instance])
routed = [net for net in users if net in ports or len(users[net]) > 1]
assert set(routed) <= set(spine_x), set(routed) - set(spine_x)

# The loop's runs go first, from the top down in the spine's order, then the
# stubs, whose y is fixed, then vtune and the rest.
loop_nets = sorted((net for net in loop.pins if net in routed), key=lambda net: spine_x[net])
level = spine_bottom - 4.0
for net in loop_nets:
    trunk = loop.trunk(net)
    if net in ("vdd", "vss"):
        continue
    route = router.connect(net, loop, preferred=min(level, trunk.top))
    level = route["y_line"] - 3.4


def stub(net, block):
    return block.trunk(net).height() < 2.0


order = sorted(((net, block) for net in routed if net not in ("vdd", "vss") for block in users[net] if block is not loop),
               key=lambda item: (not stub(*item), item[0] != "vtune"))
# The negative net of a pair runs beside its positive one where it can, so
# that both cross the same leaves.
partner = {negative: positive for positive, negative in PAIRS}
for net, block in order:
    beside = [route["y_line"] for route in router.routes.get(partner.get(net), []) if route["block"] is block]
    router.connect(net, block, preferred=beside[0] - M5_WIDTH - M5_SPACE if beside else None)

# SUPPLY STRAPS
for net in ("vdd", "vss"):
    for block in users[net]:
        trunk = block.trunk(net)
        drops = SUPPLY_DROPS if trunk.height() > 20 else 1
        for number in range(drops):
            preferred = trunk.bottom + trunk.height() * (number + 0.5) / drops
            if block is loop:
                preferred = trunk.top - 1.0 if net == "vdd" else trunk.bottom + 1.0
            router.connect(net, block, preferred=preferred)
            if block is loop:
                break


# MATCHED PAIRS
# Each pair is made equal by moving the outer end of one net, or of both
# together: a long trunk's drop moves along it, a stub's run jogs by half.
def end_of(net):
    routes = sorted(router.routes[net], key=lambda route: route["y_line"])
    return (routes[0], -1) if net in ports else (routes[-1], 1)


def moves(route, direction, amount):
    trunk = route["block"].trunk(route["net"])
    moved = snap(route["y_drop"] + direction * amount)
    if route["y_line"] == route["y_drop"] and trunk.bottom + 0.3 <= moved <= trunk.top - 0.3:
        yield moved, moved, "m5"
    for jog in ("m5", "m4"):
        yield route["y_drop"], snap(route["y_line"] + direction * amount / 2), jog


def shifted(net, amount):
    """Reroutes a net's outer end to add amount to its length; False where it cannot."""
    if abs(amount) < 0.004:
        return True
    route, direction = end_of(net)
    router.remove(route)
    for option in moves(route, direction, amount):
        try:
            return router.connect(net, route["block"], exact=option)
        except RuntimeError:
            continue
    router.connect(net, route["block"], exact=(route["y_drop"], route["y_line"], route["jog"]))
    return False


def equalize(positive, negative):
    difference = router.length(positive) - router.length(negative)
    shorter, longer = (negative, positive) if difference > 0 else (positive, negative)
    for step in range(0, 200):
        for shift in ((0.5 * step, -0.5 * step) if step else (0.0,)):
            saved = {net: end_of(net)[0] for net in (shorter, longer)}
            saved = {net: (route["y_drop"], route["y_line"], route["jog"]) for net, route in saved.items()}
            if shifted(longer, shift) and shifted(shorter, abs(difference) + shift):
                if abs(router.length(positive) - router.length(negative)) < 0.01:
                    return
            for net in (shorter, longer):
                route = end_of(net)[0]
                if (route["y_drop"], route["y_line"], route["jog"]) != saved[net]:
                    router.remove(route)
                    router.connect(net, route["block"], exact=saved[net])
    raise RuntimeError(f"{positive} and {negative} cannot be matched")


for positive, negative in PAIRS:
    equalize(positive, negative)


# SUPPLY NETWORK
# The spine's 2.6 um lines alone left some 8 to 12 ohm between a pin and a
# section. Wide met5 over the leaves, which hold no met5 of their own, now
# carries the supplies: vdd down the left edge and vss down the right edge,
# each with a plane beside the trunks it feeds, and fingers with via stacks
# every few tens of um along every long trunk. Both rails get a pin at the
# top of their own edge strap and another at the top of the opposite side's
# plane, so that neither crosses the other on met5.
EDGE_STRAP = {"vdd": 40.0, "vss": 30.0}
FINGER = 5.0                    # met5 finger width, and the length of its stack
FINGER_PITCH = 24.0             # along a trunk
SPLIT = 330.0                   # vdd below and vss above on the left, the other way round on the right


def region_m5(x1, x2, y1, y2):
    """Other nets' met5 that comes within spacing of a box."""
    probe = box(x1, y1, x2, y2).enlarged(M5_SPACE - 0.005, M5_SPACE - 0.005)
    return [shape for net, shape in router.m5 if overlap(probe, shape)]


supply_m5 = []                  # (net, box)
supply_m4 = []
supply_vias = []                # (layer, box)
supply_pins = []                # (net, box)
outline_right = q052.x + q052.box.right
occupied = [shape for net, shape in router.m5]
left_edge = min(shape.left for net, shape in router.m5 if shape.bottom > row) - M5_SPACE
right_edge = max(shape.right for net, shape in router.m5 if shape.bottom > row) + M5_SPACE
loop_top = max(shape.top for net, shape in router.m5 if net != "vdd" and shape.top < row and shape.left < left_edge)
low_top = min(shape.bottom for net, shape in router.m5 if net not in ("vss",) and shape.top < row)
band_bottom = max(shape.top for net, shape in router.m5 if shape.bottom > row and shape.right > bias.x) + M5_SPACE

# planes: left vdd strap and lower plane, left vss upper plane, right vss strap
# and lower plane, right vdd upper plane with the band over q071, the loop's vss
strap = EDGE_STRAP["vdd"]
supply_m5 += [("vdd", box(0, loop_top + M5_SPACE, strap, ceiling)),
              ("vdd", box(0, loop_top + M5_SPACE, left_edge, SPLIT - M5_SPACE / 2)),
              ("vss", box(strap + M5_SPACE, SPLIT + M5_SPACE / 2, left_edge, ceiling))]
strap = EDGE_STRAP["vss"]
supply_m5 += [("vss", box(outline_right - strap, 1.0, outline_right, ceiling)),
              ("vss", box(right_edge, row, outline_right, SPLIT - M5_SPACE / 2)),
              ("vdd", box(right_edge, SPLIT + M5_SPACE / 2, outline_right - strap - M5_SPACE, ceiling)),
              ("vdd", box(bias.x + bias.box.right + GAP, band_bottom, outline_right - strap - M5_SPACE, ceiling)),
              ("vss", box(loop.trunk("vss").left - 0.6, 1.0, outline_right, low_top - M5_SPACE))]
for net, shape in supply_m5:
    others = [other for other in region_m5(shape.left, shape.right, shape.bottom, shape.top)]
    assert not [o for o in others if (net, o) not in router.m5], (net, shape)


def stack(net, trunk, y, length):
    """m4 pad over a trunk with a via3 array below and a via4 column above."""
    pad = box(trunk.left, y - length / 2, trunk.right, y + length / 2)
    if pad.bottom < trunk.bottom + 0.1 or pad.top > trunk.top - 0.1:
        return None
    probe = db.Region(pad.enlarged(0.4, 0.4).to_itype(layout.dbu))
    if not (probe & leaf_m4).is_empty():
        return None
    if not all(apart(pad, shape, 1.0) for other, shape in router.m4 + supply_m4):
        return None
    vias = []
    columns = drawing.spread(trunk.width(), 0.2, 0.4, 0.3)
    rows = drawing.spread(length, 0.2, 0.4, 0.2)
    vias += [("via3", square(trunk.left + cx, pad.bottom + cy, 0.2)) for cx in columns for cy in rows]
    vias += [("via4", square(trunk.center().x, pad.bottom + cy, 0.8)) for cy in drawing.spread(length, 0.8, 1.6, 0.31)]
    return pad, vias


def fingers(net, block, edge, low, high, plane_net_shapes):
    """Met5 fingers from a plane edge to a trunk, with a stack at the trunk, every FINGER_PITCH."""
    trunk = block.trunk(net)
    low, high = max(low, trunk.bottom + FINGER / 2 + 0.2), min(high, trunk.top - FINGER / 2 - 0.2)
    y = low
    placed = 0
    while y <= high:
        x1, x2 = (edge - 0.8, trunk.right + 0.4) if edge < trunk.left else (trunk.left - 0.4, edge + 0.8)
        finger = box(x1, y - FINGER / 2, x2, y + FINGER / 2)
        clear = all(apart(finger, shape, M5_SPACE) or (other == net and overlap(finger, shape))
                    for other, shape in router.m5 + supply_m5)
        made = stack(net, trunk, y, FINGER) if clear else None
        if made:
            pad, vias = made
            supply_m5.append((net, finger))
            supply_m4.append((net, pad))
            supply_vias.extend(vias)
            placed += 1
            y += FINGER_PITCH
        else:
            y += 0.5
    assert placed, (net, block.instance)
    return placed


fingers("vdd", q193, left_edge, row, SPLIT - M5_SPACE, None)
fingers("vss", q193, left_edge, SPLIT + M5_SPACE, ceiling, None)
for block in (q071, q052):
    fingers("vss", block, right_edge, row, SPLIT - M5_SPACE, None)
    fingers("vdd", block, right_edge, SPLIT + M5_SPACE, ceiling, None)

# the loop's trunks lie under the left strap and the low vss plane
for net in ("vdd", "vss"):
    trunk = loop.trunk(net)
    cover = [shape for other, shape in supply_m5 if other == net and overlap(shape, trunk)]
    y = trunk.bottom + FINGER / 2 + 0.2
    while y < trunk.top - FINGER / 2 - 0.2:
        made = stack(net, trunk, y, FINGER) if any(shape.bottom + 0.31 <= y - FINGER / 2 and y + FINGER / 2 <= shape.top - 0.31
                                                   for shape in cover) else None
        if made:
            supply_m4.append((net, made[0]))
            supply_vias.extend(made[1])
            y += FINGER_PITCH
        else:
            y += 0.5
# the narrow strap down the loop's vdd trunk, clear of the runs that start at its other trunks
trunk = loop.trunk("vdd")
reach = min(shape.left for net, shape in router.m5 if net != "vdd" and shape.top < row) - M5_SPACE
supply_m5.append(("vdd", box(0, trunk.bottom, reach, loop_top + M5_SPACE + 1.0)))
y = trunk.bottom + FINGER / 2 + 0.2
while y < trunk.top - FINGER / 2 - 0.2:
    made = stack("vdd", trunk, y, FINGER)
    if made:
        supply_m4.append(("vdd", made[0]))
        supply_vias.extend(made[1])
        y += FINGER_PITCH
    else:
        y += 0.5

# pins at the top of every strap and upper plane, met4 under a via4 row
for net in ("vdd", "vss"):
    tops = db.Region()
    for other, shape in supply_m5:
        if other == net and abs(shape.top - ceiling) < 0.01 and shape.height() > 100:
            tops.insert(box(shape.left, ceiling - 2.6, shape.right, ceiling).to_itype(layout.dbu))
    for piece in tops.merged().each():
        pin = piece.bbox().to_dtype(layout.dbu)
        supply_pins.append((net, pin))
        for cx in drawing.spread(pin.width(), 0.8, 1.6, 0.31):
            supply_vias.append(("via4", square(pin.left + cx, ceiling - 1.3, 0.8)))


# DRAWING
def draw(layer, shape):
    top.shapes(index[layer]).insert(shape)


vias = []


def via4(x, y):
    """A via4 unless one on the same met5 shape is already within reach."""
    if all(abs(x - other_x) >= 1.6 or abs(y - other_y) >= 1.6 for other_x, other_y in vias):
        vias.append((x, y))
        draw("via4", square(x, y, 0.8))


for net, shape in router.m5:
    draw("m5", shape)
for net, shape in router.m4:
    draw("m4", shape)

spans = {net: [] for net in spine_x}
for net, routes in router.routes.items():
    for route in routes:
        x, y_drop, y_line = route["x"], route["y_drop"], route["y_line"]
        if net in ("vdd", "vss"):
            # a single cut carries 0.48 mA at most
            for dx in (-0.2, 0.2):
                draw("via3", square(x + dx, y_drop, 0.2))
        else:
            draw("via3", square(x, y_drop, 0.2))
        via4(x, y_line if route["jog"] == "m4" else y_drop)
        riser = route["block"].side == "below"
        joint = spine_bottom if riser else y_line
        via4(spine_x[net], joint)
        spans[net].append(joint)
        for shield in route["shields"]:
            if shield.width() < shield.height():
                anchor, joint = shield.center().x, spine_bottom
            else:
                side = route["block"].side
                anchor = spine_x["vss_shield"] if side == "left" else spine_x["vss"]
                joint = shield.center().y
            key = "vss_shield" if anchor == spine_x["vss_shield"] else "vss"
            via4(anchor, joint)
            spans[key].append(joint)

# spine lines, each from its lowest joint to its highest, port lines up to the edge
for net in list(ports) + ["vss_shield"]:
    spans[net].append(ceiling)
for net, joints in spans.items():
    width = SUPPLY_WIDTH if net in ("vdd", "vss") else M4_WIDTH
    draw("m4", box(spine_x[net] - width / 2, min(joints) - 0.6, spine_x[net] + width / 2, min(max(joints) + 0.6, ceiling)))

# The shield line meets vss above the last runs, across vtune on met5.
bar = ceiling - EDGE / 2 + 2.0
draw("m5", box(spine_x["vss_shield"] - 0.8, bar - M5_WIDTH / 2, spine_x["vss"] + 0.8, bar + M5_WIDTH / 2))
for net in ("vss_shield", "vss"):
    via4(spine_x[net], bar)

for net, shape in supply_m5:
    draw("m5", shape)
for net, shape in supply_m4:
    draw("m4", shape)
for layer, shape in supply_vias:
    draw(layer, shape)

# PINS
for net in ports:
    width = SUPPLY_WIDTH if net in ("vdd", "vss") else M4_WIDTH
    draw("m4pin", box(spine_x[net] - width / 2, ceiling - width, spine_x[net] + width / 2, ceiling))
    top.shapes(index["m4text"]).insert(db.DText(net, db.DTrans(db.DVector(spine_x[net], ceiling - width / 2))))

for net, pin in supply_pins:
    draw("m4pin", pin)
    draw("m4", pin)
    top.shapes(index["m4text"]).insert(db.DText(net, db.DTrans(db.DVector(pin.center().x, pin.center().y))))

output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/tatrim.gds"
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
outline = top.dbbox()
print(f"tatrim: {outline.width():.1f} x {outline.height():.1f} um, {outline.area() / 1e6:.4f} mm2, "
      f"spine {spine_width:.1f} um -> {output}")
for positive, negative in PAIRS:
    print(f"  {positive}/{negative}: {router.length(positive):.2f} um each")
