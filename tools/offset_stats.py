"""Prints sigma beside the worst sample of the offset row, from a signoff run's logs (python3 -m tools.offset_stats)."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

SAMPLES = 20


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, nargs="?", default=Path("build/signoff/tatrim/spec/offset"))
    arguments = parser.parse_args()
    logs = sorted(arguments.folder.glob("*sample_*/run.log"))
    if len(logs) != SAMPLES:
        sys.exit(f"offset_stats: found {len(logs)} sample logs in {arguments.folder}, expected {SAMPLES}")
    offsets = []
    for log in logs:
        found = re.findall(r"(?m)^vod\s*=\s*(\S+)", log.read_text(errors="replace"))
        if len(found) != 1:
            sys.exit(f"offset_stats: {log} holds {len(found)} values of vod")
        offsets.append(float(found[0]) * 1e3)
    offsets = np.array(offsets)
    if not np.all(np.isfinite(offsets)):
        sys.exit("offset_stats: a sample's offset is not a finite number")
    worst = offsets[np.argmax(np.abs(offsets))]
    print(f"offset: worst {worst:+.2f} mV, mean {offsets.mean():+.2f} mV, sigma {offsets.std(ddof=1):.2f} mV over {SAMPLES} samples")


if __name__ == "__main__":
    main()
