#!/usr/bin/env python3
"""Draw the datasheet's plots from a loop and an osc run: python3 doc/plots.py LOOP_DIR OSC_DIR."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent


def step_response(folder):
    step = np.loadtxt(folder / "step.csv", delimiter=",", ndmin=2)
    cycles = np.arange(step.shape[0])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(cycles * 8.0, step[:, 0] * 1e12, "o-", markersize=3, label="transistors")
    axis.plot(cycles * 8.0, step[:, 1] * 1e12, "s--", markersize=3, label="model")
    axis.axhspan(-20, 20, color="0.9", label="20 ps band")
    axis.set_xlabel("time after the 100 ps reference step (ns)")
    axis.set_ylabel("phase error less pre-step mean (ps)")
    axis.set_title("Reference phase step at N = 32, tt (schematic and model)")
    axis.legend()
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "step_response.png")


def band_edges(folder):
    table = np.loadtxt(folder / "bands.csv", delimiter=",", skiprows=1, ndmin=2)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for band, low, high in table:
        axis.plot([band, band], [low / 1e9, high / 1e9], linewidth=6, color="tab:blue")
    axis.axhspan(3.85, 4.03, color="tab:orange", alpha=0.2, label="3.85 to 4.03 GHz")
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency over vtune 0.35 to 1.30 V (GHz)")
    axis.set_title("Oscillator bands, tt (schematic)")
    axis.legend()
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "bands.png")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 doc/plots.py LOOP_DIR OSC_DIR")
    step_response(Path(argv[1]))
    band_edges(Path(argv[2]))


if __name__ == "__main__":
    main(sys.argv)
