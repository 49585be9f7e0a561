"""The macro's schematic without its estimates, for LVS."""

import sys
from pathlib import Path


def is_estimate(line):
    """An ideal capacitor: a pocket-junction or route estimate."""
    return line[:1].lower() == "c"


def without_estimates(text):
    return "".join(line for line in text.splitlines(keepends=True) if not is_estimate(line))


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(without_estimates(source.read_text()))


if __name__ == "__main__":
    main()
