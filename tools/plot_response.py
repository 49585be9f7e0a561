"""Plots the trimmed response of every channel code from a trim bench run folder (python3 -m tools.plot_response)."""

import numpy as np

from tatrim import spice
from tools import plotting


def main():
    arguments = plotting.arguments("trim")
    figure, axis = plotting.axes()
    for code in range(5, 11):
        table = spice.read_table(arguments.folder / f"trimmed_c{code}.txt", 3)
        gain = 20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))
        axis.semilogx(table[:, 0] / 1e6, gain, label=f"code {code}")
    axis.set_xlim(0.5, 60)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"Trimmed response, {arguments.folder.name}, extracted biquad_q193")
    plotting.save(figure, axis, arguments.output, "lower left")


if __name__ == "__main__":
    main()
