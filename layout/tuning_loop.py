import os
import sys
from pathlib import Path

import klayout.db as db

import drawing
from drawing import ROOT, island, chain, paired

PORTS = "vtune trim0 trim1 trim2 trim3 vcm ib replica_mid vdd vss".split()
WIDE = {"vdd": 1.0, "vss": 1.0, "amp_tail": 0.8}
PNP = Path(os.environ.get("PDK_ROOT", "/usr/local/share/pdk")) / \
    "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds"

# The loop is drawn denser than the sections, with narrower buses at a tighter
# pitch and a narrower channel.
drawing.BUS_PITCH = 0.14
drawing.TRACK = 2.0
FOOT, HEAD = 0.7, 0.6        # islands to their lower and upper buses

ports, devices = drawing.subcircuit("tuning_loop")
assert ports == PORTS, ports
replica = drawing.instance("triode_res", devices["xreplica"]["nets"], "xreplica")
canvas = drawing.BlockDrawing("tuning_loop", drawing.Widths(WIDE, 0.3))


def each(*names):
    """Finger pairs of devices, in order."""
    return [name for name in names for _ in range(devices[name]["nf"] // 2)]


def line(kind, sequence, body, lvt=True):
    """One island of finger pairs with a dummy pair at each end."""
    width, length, _ = drawing.fingers(devices, sequence[0])
    return paired(kind, width, length, ["dummy"] + sequence + ["dummy"], devices, body, dummy=(body, body), lvt=lvt)


def dummy(kind, name, rail):
    width, length, _ = drawing.fingers(devices, name)
    return island(kind, width, length, [rail, rail], [rail], rail)


def standard(item):
    return dict(item, lvt=False, well="standard")


# TAP CHAIN AND R_X
# Base then steps in one run, R_x, the amplifier's gain resistor and the servo's zero resistor lying beside it.
taps = [f"tap{k}" for k in range(16)]
segments = [(name, data["w"], data["l"], tuple(data["nets"][:2])) for name, data in devices.items()
            if name.startswith(("xrbase", "xrstep"))]
base, y = canvas.series_run(0.0, 0.0, segments, {"return"}, "vss", across=taps)
lying = [(name, data["w"], data["l"], tuple(data["nets"][:2])) for name, data in devices.items()
         if name.startswith("xshres") or name in ("xrgain", "xrzero")]
run_right = canvas.top.dbbox().right
ends = canvas.lying_run(run_right + 4.0, base + 0.5, lying, gap=1.5)
for left, right, centre, x_left, x_right in ends:
    if left in ("share_top", "vss", "amp_diode", "sink_gate"):
        canvas.exit(left, x_left, centre)
    if right in ("amp_out", "comp_mid"):
        canvas.box("m1", x_right - 0.4, centre, x_right + 0.4, centre + 2.0)
        canvas.exit(right, x_right, centre + 1.6)

# REPLICA MIRROR DIODE AND NMOS
row = [line("p", each("xpmirror"), "vdd")]

# nmos bias, loads, servo sink and share followers
row += [standard(line("n", each("xnpbias")[:2] + each("xnmirror")[:1] + each("xnbias")
                     + each("xnmirror")[1:] + each("xnpbias")[2:], "vss"))]
loads = ["xncasb", "xadrive1", "xaload1a", "xaload2a", "xaload2b", "xaload1b", "xadrive2"]
row.append(dummy("n", "xaload1a", "vss"))
row += [paired("n", *drawing.fingers(devices, name)[:2], [name], devices, "vss") for name in loads]
row.append(dummy("n", "xaload1a", "vss"))
row += [paired("n", *drawing.fingers(devices, "xacas")[:2], each("xacas"), devices, "vss"),
        paired("n", *drawing.fingers(devices, "xncast")[:2], each("xncast"), devices, "vss")]
row += [dummy("n", "xsload1", "vss"), chain("n", devices, ["xsload1", "xsload2"], "vss"),
        dummy("n", "xsload1", "vss"), chain("n", devices, ["xsink"], "vss")]
row += [dummy("n", "xshref", "vss"), chain("n", devices, ["xshfol1", "xshfol2", "xshfol3"], "vss"),
        chain("n", devices, ["xshref"], "vss"),
        chain("n", devices, ["xshfol4", "xshfol5", "xshfol6", "xshfol7"], "vss"), dummy("n", "xshref", "vss")]
y = canvas.row(0.0, y, row, foot=FOOT, head=HEAD)

# CURRENT UNITS
# Thirty replica units around the two tap units and the share's feed, one island each.
units = [f"xprep{k}" for k in range(1, 16)] + ["xptap1", "xshfeed", "xptap2"] + [f"xprep{k}" for k in range(16, 31)]
row = [dummy("p", "xprep1", "vdd")]
for name in units:
    drain, gate, source = devices[name]["nets"][:3]
    row.append(island("p", devices[name]["w"], devices[name]["l"], [source, drain], [gate], "vdd"))
row.append(dummy("p", "xprep1", "vdd"))
y = canvas.row(0.0, y, row, foot=FOOT, head=HEAD)

# PMOS BIAS, TAILS, PULL-UPS AND SERVO PAIR
sequence = each("xapull1", "xapull2", "xatail1", "xatail2", "xatail3", "xatail4", "xpbias1", "xpbias2",
                "xpbias3", "xpbias4", "xatail5", "xatail6", "xatail7", "xatail8", "xapull3", "xapull4")
pbias_row = [line("p", sequence, "vdd", lvt=False)]
pbias_floor = y
y = canvas.row(0.0, y, pbias_row) + 1.0
servo_floor = y
sequence = each("xpcas1", "xstail1", "xpbias5", "xpbias6", "xpbias7", "xpbias8", "xstail2", "xpcas2")
row = [line("p", sequence, "vdd", lvt=False)]
row += drawing.matched("p", devices, "xsin1", "xsin2", "servo_tail", ("servo_tail", "servo_tail"))
servo_row = row
y = canvas.row(0.0, y, row)

# SELECTION TREE AND TRIM INVERTERS
# Placed right of the bias and servo rows. The tree's buses that run to the
# channel cross those rows over their devices, where met2 is free, so the
# lower stack is ordered to put them there and the tree's own pick nets between.
tree = []
for kind in ("n", "p"):
    for level, count in ((1, 8), (2, 4), (3, 2), (4, 1)):
        for pair in range(count):
            tree.append(standard(chain(kind, devices, [f"x{kind}{level}_{2 * pair}", f"x{kind}{level}_{2 * pair + 1}"],
                                       "vss" if kind == "n" else "vdd")))
    tree += [standard(chain(kind, devices, [f"xinv{kind}{bit}"], "vss" if kind == "n" else "vdd")) for bit in range(4)]


def lower_buses(items):
    return list(dict.fromkeys(net for item in items for net in item["regions"]))


def device_band(floor, items):
    low = floor + canvas.stack_height(lower_buses(items)) + 1.4
    return low - 1.4 + 0.2, low + max(item["w"] for item in items) + 1.2 - 0.2


crossing = [device_band(pbias_floor, pbias_row), (canvas.row_tops[-2] - 0.1, servo_floor + 0.1),
            device_band(servo_floor, servo_row)]
nets = lower_buses(tree)
local = [net for net in nets if net.startswith("pick")]
through = sorted((net for net in nets if net not in local), key=lambda net: canvas.wide.get(net, 0.4))
order = []
floor = crossing[0][0] - 0.2
level = floor
while through or local:
    def fits(net):
        low = level + drawing.BUS_PITCH
        high = low + canvas.wide.get(net, 0.4)
        return any(start <= low and high <= end for start, end in crossing)

    net = next((net for net in through if fits(net)), None)
    if net:
        through.remove(net)
    else:
        assert local, "tree buses do not fit the crossing bands"
        net = local.pop(0)
    order.append(net)
    level += canvas.wide.get(net, 0.4) + drawing.BUS_PITCH
right = max(x2 for pieces in canvas.buses.values() for number, _, _, _, x2 in pieces
            if number in (len(canvas.row_tops) - 2, len(canvas.row_tops) - 1)) + 4.0
tree_top = canvas.row(right, floor, tree, below=order[::-1], foot=FOOT, head=HEAD)
assert tree_top - drawing.BUS_PITCH <= crossing[2][1], tree_top

# LOOP AMPLIFIER PAIR, BIAS DIODES AND SHARE MIRROR
pair = drawing.matched("p", devices, "xain1", "xain2", "amp_tail", ("amp_tail", "amp_tail"), rows=2)
amp_row, amp_floor = [pair[0], line("p", each("xpref", "xpcopy"), "vdd")], y
y = canvas.row(0.0, y, amp_row, foot=FOOT, head=HEAD)

# REPLICA POCKET
# The replica is split into odd and even units, each half in a p-well hole
# of its own, as every filter resistor is. The pocket sits right of the
# amplifier row, with its buses crossing that row over its devices.
end, mid = replica["xa1"]["nets"][0], replica["xa1"]["nets"][2]
other = replica["xb1"]["nets"][2]
halves = []
for half in (1, 2):
    regions, gates = [end], []
    for unit in range(half, 11, 2):
        gate = replica[f"xa{unit}"]["nets"][1]
        regions += [mid, other if regions[-1] == end else end]
        gates += [gate, gate]
    cell = replica["xa1"]
    halves.append(dict(island("n", cell["w"], cell["l"], regions, gates, mid), well=half))
# The pocket's lowest bus lies 0.3 um below the row's islands and its tap's
# bus 6 um above them, both on met2 that the row leaves free.
pocket_x = max(item["x2"] for item in amp_row) + 10.0
pocket_floor = amp_floor + canvas.stack_height(lower_buses(amp_row)) + FOOT - 2.3
canvas.row(pocket_x, pocket_floor, halves, pocket=True, group_gap=3.0, top_tap=("n", "vdd"))
pocket_area = db.DBox(pocket_x, pocket_floor, pocket_x + 30.0, pocket_floor + 12.0)
pocket_diff = db.Region(canvas.top.begin_shapes_rec_touching(canvas.index["diff"], pocket_area))
pocket_base = pocket_diff.bbox().to_dtype(canvas.layout.dbu).bottom

# The pocket's tap reaches its trunk on met2, since a met1 link would cross
# the amplifier row's straps.
net, _, tap_y, tap_x = canvas.links.pop()
canvas.exit(net, tap_x + 0.5, tap_y)

# TEMPERATURE SHARE PNP
# Placed right of the pocket with its emitter and its tied base and collector
# on buses that cross the pocket between its bus stacks.
pnp = canvas.fixed_cell(PNP, pocket_x + 60.0, pocket_base + 0.7 - 3.35)
px, py = pnp.left, pnp.bottom
canvas.box("m1", px + 0.2, py + 1.5, px + 1.25, py + 5.2)
for yc in drawing.spread(3.7, 0.17, 0.5, 0.2):
    canvas.centred("mcon", px + 0.38, py + 1.5 + yc, 0.17, 0.17)
    canvas.centred("mcon", px + 1.125, py + 1.5 + yc, 0.17, 0.17)
canvas.exit("vss", px + 0.7, py + 2.2)
canvas.exit("share_emitter", px + 3.35, py + 3.35)

# SECOND PAIR ROW AND SHARE MIRROR
sequence = each(*[f"xshmir{k}" for k in range(1, 9)], "xshtap", *[f"xshmir{k}" for k in range(9, 17)])
y = canvas.row(0.0, y, [pair[1], line("p", sequence, "vdd")], foot=FOOT, head=HEAD)
rows_box = canvas.top.dbbox()

# CAPACITORS
# Drawn in a cell of their own and placed mirrored over the device rows, whose
# wiring stays on met1 and met2, with their straps toward the channel.
devices_cell = canvas.top
canvas.top = canvas.layout.create_cell("capacitors")
cap_links = len(canvas.links)

# In one line, each array's straps running to the channel under the arrays
# nearer to it, so every array sits above the top strap of the one beyond it.
comp, boot = devices["xccomp"], devices["xcboot"]
count, side, nets = drawing.unit_capacitors(devices, "xcres")
x = cy = 0.0
for columns, width, length, plates in ((1, comp["w"], comp["l"], comp["nets"][:2]),
                                       (1, boot["w"], boot["l"], boot["nets"][:2]),
                                       (count, side, side, nets)):
    canvas.mim_array(x, cy, columns, columns, width, length, *plates)
    x += columns * (width + 1.5) - 1.5 + 7.0
    cy += 3.0 + length / 2 + 1.5
caps = canvas.top
caps_box = caps.dbbox()
canvas.top = devices_cell

# CHANNEL
canvas.plan_channel(PORTS)
canvas.place(caps, 2.0 + caps_box.right, 0.0, cap_links, mirror=True)
canvas.draw_channel(PORTS)

output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/tuning_loop.gds"
bounds = canvas.write(output)
print(f"tuning_loop: {bounds.width():.1f} x {bounds.height():.1f} um, rows {rows_box.width():.1f} um wide, "
      f"capacitors {caps_box.width():.1f} x {caps_box.height():.1f} um, {canvas.tracks} channel tracks -> {output}")
