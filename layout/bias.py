import sys
from pathlib import Path

import drawing
from drawing import ROOT

PORTS = "iref ib1 ib2 ib3 ibloop vdd vss".split()
WIDE = {"vss": 1.0}

# Each island is two copies on one shared source, drawn mirrored about the
# middle of the row, so that every amplifier pair (xaK, xbK) has its centroid
# between the diode and the loop copy.
ORDER = [("xa1", "xa2"), ("xa3", "xd"), ("xl", "xb3"), ("xb2", "xb1")]

ports, devices = drawing.subcircuit("bias")
assert ports == PORTS, ports
assert sorted(name for pair in ORDER for name in pair) == sorted(devices), sorted(devices)
canvas = drawing.Drawing("bias", WIDE)

# COPIES WITH END DUMMIES
width, length, _ = drawing.fingers(devices, "xd")
dummy = drawing.island("n", width, length, ["vss", "vss"], ["vss"], "vss", lvt=False)
islands = [dummy] + [drawing.chain("n", devices, list(pair), "vss", lvt=False) for pair in ORDER] + [dict(dummy)]
canvas.row(0.0, 0.0, islands)

# CHANNEL
canvas.plan_channel(PORTS)
canvas.draw_channel(PORTS)

output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/bias.gds"
bounds = canvas.write(output)
print(f"bias: {bounds.width():.1f} x {bounds.height():.1f} um, {canvas.tracks} channel tracks -> {output}")
