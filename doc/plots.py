#!/usr/bin/env python3
"""Draw the datasheet's plots from bench runs.

    python3 doc/plots.py step LOOP_DIR "RUN"       step response from a loop bench run
    python3 doc/plots.py bands OSC_DIR "RUN"       band edges from an osc bench run
    python3 doc/plots.py tuning SWEEP_LOG "RUN"    tuning curves from the output of benches/blocks/vco_sweep.py
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent


def step_response(folder, run):
    step = np.loadtxt(folder / "step.csv", delimiter=",", ndmin=2)
    cycles = np.arange(step.shape[0])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(cycles * 8.0, step[:, 0] * 1e12, "o-", markersize=3, label="transistors")
    axis.plot(cycles * 8.0, step[:, 1] * 1e12, "s--", markersize=3, label="model")
    axis.axhspan(-20, 20, color="0.9", label="20 ps band")
    axis.set_xlabel("time after the 100 ps reference step (ns)")
    axis.set_ylabel("phase error less pre-step mean (ps)")
    axis.set_title(f"Reference phase step at N = 32, tt (schematic and model)\n({run})", fontsize=9)
    axis.legend()
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "step_response.png")


def band_edges(folder, run):
    table = np.loadtxt(folder / "bands.csv", delimiter=",", skiprows=1, ndmin=2)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for band, low, high in table:
        axis.plot([band, band], [low / 1e9, high / 1e9], linewidth=6, color="tab:blue")
    axis.axhspan(3.85, 4.03, color="tab:orange", alpha=0.2, label="3.85 to 4.03 GHz")
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency over vtune 0.35 to 1.30 V (GHz)")
    axis.set_title(f"Oscillator bands, tt (schematic)\n({run})", fontsize=9)
    axis.legend()
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "bands.png")


def read_sweep(path):
    """Band, vtune and frequency of every point that vco_sweep.py printed."""
    curves, band = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "band":
            band = int(words[1])
            curves[band] = []
        elif band is not None and len(words) >= 2 and words[0][0].isdigit():
            curves[band].append((float(words[0]), float(words[1])))
    if not curves or any(len(points) < 2 for points in curves.values()):
        raise ValueError(f"{path} holds no tuning curve")
    return curves


def tuning_curves(path, run):
    curves = read_sweep(path)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for band, points in sorted(curves.items()):
        vtune, frequency = np.array(points).T
        axis.plot(vtune, frequency, "o-", markersize=3, label=f"band {band}")
    axis.axhspan(3.85, 4.03, color="tab:orange", alpha=0.2, label="3.85 to 4.03 GHz")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Tuning curves, tt (schematic)\n({run})", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png")


def main(argv):
    drawings = {"step": step_response, "bands": band_edges, "tuning": tuning_curves}
    if len(argv) != 4 or argv[1] not in drawings:
        sys.exit("usage: python3 doc/plots.py step|bands|tuning PATH RUN")
    drawings[argv[1]](Path(argv[2]), argv[3])


if __name__ == "__main__":
    main(sys.argv)
