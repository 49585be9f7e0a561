"""Plots the two-tone output spectrum from an im3 bench run folder (python3 -m tools.plot_spectrum)."""

import numpy as np

from benches.im3 import SECTION_OUTPUTS, START, STEP, STOP, TONES
from tatrim import measure, spice
from tools import plotting

SPAN = 10e6
FLOOR_DB = -140


def main():
    arguments = plotting.arguments("im3")

    # DIFFERENTIAL OUTPUT RECORD
    table = spice.read_table(arguments.folder / "im3.txt", 1 + 2 * len(SECTION_OUTPUTS))
    time = table[:, 0]
    keep = (time >= START - STEP / 2) & (time < STOP - STEP / 2)
    if not np.allclose(np.diff(time[keep]), STEP, rtol=1e-6):
        raise measure.MeasurementError(f"{arguments.folder / 'im3.txt'} is not on a uniform {STEP:g} s grid")
    record = (table[:, -2] - table[:, -1])[keep]

    # LEVELS AGAINST THE SMALLER TONE
    im3 = measure.im3_dbc(record, STEP, *TONES)
    reference = min(TONES, key=lambda tone: measure.tone_amplitude(record, STEP, tone))
    freq, level = measure.spectrum_dbc(record, STEP, reference)
    shown = freq <= SPAN
    products = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])

    figure, axis = plotting.axes()
    axis.vlines(freq[shown] / 1e6, FLOOR_DB, level[shown], linewidth=1.0)
    for group, color, name in ((TONES, "tab:green", "tone"), (products, "tab:red", "IM3")):
        marked = [np.argmin(np.abs(freq - f)) for f in group]
        axis.plot(freq[marked] / 1e6, level[marked], "o", color=color, markersize=4,
                  label=f"{name} at {' and '.join(f'{f / 1e6:.1f}' for f in group)} MHz")
    axis.set_xlim(0, SPAN / 1e6)
    axis.set_ylim(FLOOR_DB, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output level (dBc)")
    axis.set_title(f"Two-tone output, {arguments.folder.name}, code 10, IM3 {im3:.1f} dBc")
    plotting.save(figure, axis, arguments.output, "upper right")


if __name__ == "__main__":
    main()
