"""Command line and figure shared by the plot scripts."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def arguments(bench):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help=f"{bench} bench run folder, e.g. build/signoff/tatrim/spec/{bench}/tt")
    parser.add_argument("output", type=Path)
    return parser.parse_args()


def axes():
    """A small figure, about 600 by 360 pixels."""
    return plt.subplots(figsize=(6, 3.6), dpi=100)


def save(figure, axis, path, legend):
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc=legend)
    figure.tight_layout()
    figure.savefig(path)
