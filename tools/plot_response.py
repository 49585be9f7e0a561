"""Plots the trimmed response of every channel code from a trim bench run folder (python3 -m tools.plot_response)."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tatrim import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="trim bench run folder, e.g. build/signoff/tatrim/spec/trim/tt")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code in range(5, 11):
        table = spice.read_table(arguments.folder / f"trimmed_c{code}.txt", 3)
        gain = 20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))
        axis.semilogx(table[:, 0] / 1e6, gain, label=f"code {code}")
    axis.set_xlim(0.5, 60)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"Trimmed response, {arguments.folder.name}, extracted biquad_q193")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
