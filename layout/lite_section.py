import sys
from pathlib import Path

import drawing
from drawing import ROOT

PORTS = ("inp inn outp outn vtune ch0 ch1 ch2 ch3 ch4 m1p m1n m2p m2n m3p m3n "
         "vcm ib vdd vss").split()
WIDE = {"vdd": 1.0, "vss": 1.0, "xamp_tail": 1.0, "outp": 0.8, "outn": 0.8}
SPLIT = {}
COLUMNS = 7


def interleave(first, second, columns):
    """Lines of A and B in a checkerboard whose lines start A, B, B, A, A, B, ...,
    so that both centroids sit near the middle; the last line may be short."""
    counts = {"A": first, "B": second}
    pattern = []
    while counts["A"] + counts["B"]:
        line = ""
        start = "AB"[len(pattern) % 4 in (1, 2)]
        for column in range(columns):
            which = start if column % 2 == 0 else "AB"[start == "A"]
            if not counts[which]:
                which = "AB"[which == "A"]
            if not counts[which]:
                break
            counts[which] -= 1
            line += which
        pattern.append(line)
    return pattern


name = sys.argv[1]
section = drawing.Section(name, PORTS)
canvas = drawing.Drawing(name, WIDE)

# POCKETS, GATE DRIVERS AND AMPLIFIER
y = drawing.device_rows(canvas, section, SPLIT)
rows_right = canvas.top.dbbox().right

# CAPACITORS
# Drawn in a cell of their own and placed mirrored over the device rows, whose
# wiring stays on met1 and met2, with their straps toward the channel.
c1a, c1b, c2p, c2n, side = drawing.section_capacitors(section)

devices_cell = canvas.top
canvas.top = canvas.layout.create_cell("capacitors")
cap_links = len(canvas.links)
y = 0.0
y += canvas.mim_grid(0.0, y, interleave(c2p[0], c2n[0], COLUMNS), side, {"A": c2p[2], "B": c2n[2]}) + 2.0
y += canvas.mim_grid(0.0, y, interleave(c1a[0], c1b[0], COLUMNS), side, {"A": c1a[2], "B": c1b[2]}) + 2.0
for device, data in section.amp.items():
    if data["model"] == drawing.MIM:
        y += canvas.mim_array(0.0, y, 1, 1, data["w"], data["l"], *data["nets"][:2]) + 2.0
caps = canvas.top
caps_box = caps.dbbox()
canvas.top = devices_cell

# CHANNEL
canvas.plan_channel(PORTS)
canvas.place(caps, 2.0 + caps_box.right, 0.0, cap_links, mirror=True)
canvas.draw_channel(PORTS)

output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / f"build/gds/{name}.gds"
bounds = canvas.write(output)
print(f"{name}: {bounds.width():.1f} x {bounds.height():.1f} um, rows {rows_right:.1f} um wide, "
      f"capacitors {caps_box.width():.1f} x {caps_box.height():.1f} um, {canvas.tracks} channel tracks -> {output}")
