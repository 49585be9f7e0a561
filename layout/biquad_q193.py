import sys
from pathlib import Path

import drawing
from drawing import ROOT

PORTS = ("inp inn outp outn vtune ch0 ch1 ch2 ch3 ch4 m1p m1n m2p m2n m3p m3n "
         "vcm ib vdd vss").split()
WIDE = {"vdd": 1.0, "vss": 1.0, "xamp_tail": 1.0, "outp": 0.8, "outn": 0.8}
SPLIT = {"xinput_p": 2, "xfixed_p": 2}      # matched pairs drawn over two rows

section = drawing.Section("biquad_q193", PORTS)
canvas = drawing.Drawing("biquad_q193", WIDE)

# POCKETS, GATE DRIVERS AND AMPLIFIER
y = drawing.device_rows(canvas, section, SPLIT)

# CAPACITORS
# Drawn in a cell of their own, then placed left of the channel. C1 is split
# in two arrays with the plates swapped, so that xp and xn see the same
# bottom-plate load, and C2p and C2n share one ABBA line.
c1a, c1b, c2p, c2n, side = drawing.section_capacitors(section)

devices_cell = canvas.top
canvas.top = canvas.layout.create_cell("capacitors")
cap_links = len(canvas.links)
y = 0.0
y += canvas.mim_array(0.0, y, 7, c1a[0], side, side, *c1a[2]) + 4.0
y += canvas.mim_array(0.0, y, 7, c1b[0], side, side, *c1b[2]) + 4.0
y += canvas.mim_pair(0.0, y, c2p[0], side, c2p[2], c2n[2]) + 4.0
for name, data in section.amp.items():
    if data["model"] == drawing.MIM:
        y += canvas.mim_array(0.0, y, 1, 1, data["w"], data["l"], *data["nets"][:2]) + 4.0
caps = canvas.top
canvas.top = devices_cell

# CHANNEL
channel_left = canvas.plan_channel(PORTS)
canvas.place(caps, channel_left - 4.0 - caps.dbbox().right, 0.0, cap_links)
canvas.draw_channel(PORTS)

output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/biquad_q193.gds"
bounds = canvas.write(output)
print(f"biquad_q193: {bounds.width():.1f} x {bounds.height():.1f} um, {canvas.tracks} channel tracks -> {output}")
