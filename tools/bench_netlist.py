"""The macro's extraction with the pocket-junction estimates of its schematic put back."""

import re
import sys
from pathlib import Path

POCKET = re.compile(r"^cj\w*\s", re.I)


def pockets(schematic):
    return [line for line in schematic.splitlines() if POCKET.match(line)]


def with_pockets(extraction, schematic, cell="tatrim"):
    lines = extraction.splitlines()
    opened = [number for number, line in enumerate(lines) if re.match(rf"^\.subckt\s+{cell}\s", line, re.I)]
    if len(opened) != 1:
        raise ValueError(f"the extraction holds {len(opened)} subcircuits named {cell}")
    end = next(number for number in range(opened[0], len(lines)) if lines[number].lower().startswith(".ends"))
    added = ["* POCKET JUNCTIONS, FROM THE SCHEMATIC"] + pockets(schematic)
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def main():
    extraction, schematic, target = (Path(name) for name in sys.argv[1:4])
    target.write_text(with_pockets(extraction.read_text(), schematic.read_text()))


if __name__ == "__main__":
    main()
