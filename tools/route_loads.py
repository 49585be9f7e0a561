"""Capacitance of the assembly's own routes, written into the macro's schematic as estimates.

Each routed net's load in the assembly's extraction, less what the leaves'
own extractions already hold on the ports that the net joins.
"""

import re
import sys
from pathlib import Path

from tools.lvs_schematic import without_estimates

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "tatrim.sp"
EXTRACTED = ROOT / "build" / "extracted"

HEADING = "* ROUTES"
NOTE = "* Written by tools/route_loads.py from the assembly's extraction, to vss."
SUPPLIES = ("vdd", "vss")


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    return found.group(1).split(), found.group(2).splitlines()


def loads(text, name):
    """Every net's capacitance in an extraction, couplings counted in full on both nets."""
    _, body = subcircuit(text, name)
    total = {}
    for line in body:
        words = line.split()
        if len(words) >= 4 and words[0][:1].lower() == "c":
            value = float(words[3])
            for net in words[1:3]:
                total[net] = total.get(net, 0.0) + value
    return total


def instances(text):
    ports, body = subcircuit(text, "tatrim")
    result = []
    for line in body:
        words = line.split()
        if words and words[0][:1].lower() == "x":
            result.append((words[0], words[1:-1], words[-1]))
    return ports, result


def routes(schematic, extracted):
    ports, placed = instances(schematic)
    users = {}
    for _, nets, _ in placed:
        for net in dict.fromkeys(nets):
            users[net] = users.get(net, 0) + 1
    routed = [net for net in users if (net in ports or users[net] > 1) and net not in SUPPLIES]
    whole = loads((extracted / "tatrim.spice").read_text(), "tatrim")
    result = {}
    for net in routed:
        leaves = 0.0
        for _, nets, model in placed:
            text = (extracted / f"{model}.spice").read_text()
            leaf_ports, _ = subcircuit(text, model)
            leaf = loads(text, model)
            for port, joined in zip(leaf_ports, nets):
                if joined == net:
                    leaves += leaf.get(port, 0.0)
        result[net] = whole.get(net, 0.0) - leaves
    return result


def rewrite(schematic, values):
    lines = [line for line in schematic.splitlines()
             if not line.lower().startswith("cw") and line not in (HEADING, NOTE)]
    end = max(number for number, line in enumerate(lines) if line.lower().startswith(".ends"))
    while lines[end - 1] == "":
        end -= 1
        del lines[end]
    block = ["", HEADING, NOTE] + [f"cw{net} {net} vss {1e15 * value:.1f}f" for net, value in values.items()]
    return "\n".join(lines[:end] + block + lines[end:]) + "\n"


def main():
    extracted = Path(sys.argv[1]) if len(sys.argv) > 1 else EXTRACTED
    text = SCHEMATIC.read_text()
    values = routes(without_estimates(text), extracted)
    for net, value in values.items():
        if value < 0:
            raise SystemExit(f"{net}: the leaves hold more than the assembly ({1e15 * value:.1f} fF)")
        print(f"{net} = {1e15 * value:.1f} fF")
    SCHEMATIC.write_text(rewrite(text, values))


if __name__ == "__main__":
    main()
