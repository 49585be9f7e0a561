"""The macro's schematic without its estimates and without the self-trim, for LVS."""

import sys
from pathlib import Path

# The assembly holds the drawn filter alone until the self-trim blocks are
# drawn, so its LVS copy leaves them out, with their pins, and the loop takes
# the trim pins straight as it does in the drawn assembly.
SELFTRIM_INSTANCES = ("xctl", "xcal", "xtone", "xpd")
SELFTRIM_PINS = ("cal_clk", "cal_en", "rst_n", "trim_src", "cal_done", "cal_err",
                 "cal_code0", "cal_code1", "cal_code2", "cal_code3")
TREE_CODE = {f"trim_eff{bit}": f"trim{bit}" for bit in range(4)}


def is_estimate(line):
    """An ideal capacitor: a pocket-junction or route estimate."""
    return line[:1].lower() == "c"


def is_selftrim(line):
    words = line.split()
    return bool(words) and words[0].lower() in SELFTRIM_INSTANCES


def joined(text):
    """Continuation lines folded into the line that they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def filter_alone(line):
    words = line.split()
    if words and words[0].lower() == ".subckt":
        return " ".join(word for word in words if word not in SELFTRIM_PINS)
    if words and words[0].lower() == "xloop":
        return " ".join(TREE_CODE.get(word, word) for word in words)
    return line


def without_estimates(text):
    kept = [filter_alone(line) for line in joined(text) if not is_estimate(line) and not is_selftrim(line)]
    return "\n".join(kept) + "\n"


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(without_estimates(source.read_text()))


if __name__ == "__main__":
    main()
