"""Plots the input-referred noise density from a noise bench run folder (python3 -m tools.plot_noise)."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches.noise import BAND  # noqa: E402
from tatrim import measure, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="noise bench run folder, e.g. build/signoff/tatrim/spec/noise/tt")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    table = spice.read_table(arguments.folder / "noise.txt", 2)
    total = measure.integrated_noise(table[:, 0], table[:, 1], *BAND)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(table[:, 0] / 1e6, table[:, 1] * 1e9, label=f"{total * 1e6:.1f} uV rms, 10 kHz to 10 MHz")
    axis.set_xlim(BAND[0] / 1e6, BAND[1] / 1e6)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("noise density (nV/rtHz)")
    axis.set_title(f"Input-referred noise, {arguments.folder.name}, code 10")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
