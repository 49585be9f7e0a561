"""Plots the input-referred noise density from a noise bench run folder (python3 -m tools.plot_noise)."""


from benches.noise import BAND
from tatrim import measure, spice
from tools import plotting


def main():
    arguments = plotting.arguments("noise")
    table = spice.read_table(arguments.folder / "noise.txt", 2)
    total = measure.integrated_noise(table[:, 0], table[:, 1], *BAND)

    figure, axis = plotting.axes()
    axis.semilogx(table[:, 0] / 1e6, table[:, 1] * 1e9, label=f"{total * 1e6:.1f} uV rms, 10 kHz to 10 MHz")
    axis.set_xlim(BAND[0] / 1e6, BAND[1] / 1e6)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("noise density (nV/rtHz)")
    axis.set_title(f"Input-referred noise, {arguments.folder.name}, code 10")
    plotting.save(figure, axis, arguments.output, "upper left")


if __name__ == "__main__":
    main()
