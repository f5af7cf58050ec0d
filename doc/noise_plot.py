#!/usr/bin/env python3
"""Draw doc/phase_noise.png from a noise bench run: python3 doc/noise_plot.py RUN_DIR "RUN NAME"."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

HERE = Path(__file__).resolve().parent
BAND = (10e3, 40e6)
SHOWN_RANGE_DB = 90


def read_table(path):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0].split(",")
    table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if names[:2] != ["offset_hz", "total"] or table.shape[1] != len(names) or table.shape[0] < 2:
        raise ValueError(f"{path} is not a phase noise table of the noise bench")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] < 0):
        raise ValueError(f"{path} holds an unusable density")
    return names, table


def phase_noise(folder, run_name, path=HERE / "phase_noise.png"):
    names, table = read_table(Path(folder) / "phase_noise.csv")
    offsets = table[:, 0]
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(table[:, 1:])
    top = float(np.max(levels[:, 0]))
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = plt.get_cmap("tab20").colors
    for k, name in enumerate(names[2:], start=1):
        if np.max(levels[:, k]) > top - SHOWN_RANGE_DB:
            axis.semilogx(offsets, levels[:, k], linewidth=1, label=name, color=colours[(k - 1) % len(colours)],
                          linestyle="-" if k <= len(colours) else "--")
    axis.semilogx(offsets, levels[:, 0], color="black", linewidth=2.2, label="total")
    for limit in BAND:
        axis.axvline(limit, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlim(BAND[0] / 2, BAND[1] * 2)
    axis.set_ylim(top - SHOWN_RANGE_DB, top + 10)
    axis.set_xlabel("offset from 4.000 GHz (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    axis.set_title("Phase noise by source at N = 32, an estimate from .noise and the ISF\n"
                   f"(schematic blocks, extracted prescaler, fitted loop; {run_name})", fontsize=9)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    # a 256-colour palette keeps the committed picture small
    Image.open(path).convert("RGB").quantize(colors=256).save(path, optimize=True)
    return path


def main(argv):
    if len(argv) != 3:
        sys.exit('usage: python3 doc/noise_plot.py RUN_DIR "RUN NAME"')
    try:
        phase_noise(Path(argv[1]), argv[2])
    except (OSError, ValueError) as failure:
        sys.exit(f"noise_plot: {failure}")


if __name__ == "__main__":
    main(sys.argv)
