#!/usr/bin/env python3
"""Draw the datasheet's plots from the run folders of a sign-off run.

    python3 doc/plots.py all SIGNOFF_DIR "RUN" [--out DIR]     every plot from build/signoff of one run
    python3 doc/plots.py step|bands|tuning|noise|lock BENCH_DIR "RUN" [--out DIR]
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import noise_plot  # noqa: E402
from model.bench import LOCK_BAND, LOCK_HOLD, TRACE_COLUMNS, first_hold  # noqa: E402

TARGET_RANGE = (3.85, 4.03)
LOCK_AGREEMENT = 1e-9

# bench folder of each plot within a sign-off run
BENCHES = {
    "step": "fukal/spec/loop/tt",
    "bands": "fukal/spec/osc/tt",
    "tuning": "fukal/spec/model/tt",
    "noise": "fukal/spec/noise/tt",
    "lock": "fukal/spec/model/tt",
}
LAYOUTS = {
    "prescaler_layout.png": ("prescaler/drc/checked.gds", ["480", "--no-labels"]),
    "controller_layout.png": ("../flow/results/sky130hd/fukal_ctrl/base/6_final.gds", ["480", "--no-labels"]),
}


class PlotError(RuntimeError):
    pass


def read_csv(path, columns, rows=2):
    """Numeric table of a CSV whose first line names exactly columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    lines = path.read_text().splitlines()
    names = lines[0].lstrip("# ").split(",") if lines else []
    if names != list(columns):
        raise PlotError(f"{path} does not hold exactly the columns {','.join(columns)}")
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as failure:
        raise PlotError(f"{path} holds an unreadable line: {failure}") from None
    if table.shape[0] < rows or table.shape[1] != len(columns):
        raise PlotError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns")
    return table


def bench_figure(folder, name):
    """A figure that the bench printed into its command.log, or None when the folder has no log."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        return None
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path} prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"{path} prints {name} as {found[0]!r}") from None


def saved(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path


def read_step(folder):
    """Phase error less its pre-step mean, transistors and model, one row a reference cycle (s)."""
    table = read_csv(Path(folder) / "step.csv", ["transistor_s", "model_s"])
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{folder}/step.csv holds a value that is not finite")
    return table


def step_response(folder, run, out):
    step = read_step(folder)
    cycles = np.arange(step.shape[0])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(cycles * 8.0, step[:, 0] * 1e12, "o-", markersize=3, label="transistors")
    axis.plot(cycles * 8.0, step[:, 1] * 1e12, "s--", markersize=3, label="model")
    axis.axhspan(-LOCK_BAND * 1e12, LOCK_BAND * 1e12, color="0.9", label="20 ps band")
    axis.set_xlabel("time after the 100 ps reference step (ns)")
    axis.set_ylabel("phase error less pre-step mean (ps)")
    axis.set_title("Reference phase step at N = 32, loop bench at tt\n"
                   f"(schematic with the extracted prescaler, and model; {run})", fontsize=9)
    axis.legend()
    axis.grid(True, alpha=0.3)
    return saved(figure, Path(out) / "step_response.png")


def read_bands(folder):
    """Band code, lowest and highest frequency of every band (Hz), codes rising from 0."""
    table = read_csv(Path(folder) / "bands.csv", ["band", "f_low_hz", "f_high_hz"])
    if not np.array_equal(table[:, 0], np.arange(table.shape[0])):
        raise PlotError(f"{folder}/bands.csv does not list the bands 0, 1, 2 and so on")
    if not (np.all(np.isfinite(table[:, 1:])) and np.all(table[:, 2] > table[:, 1]) and np.all(table[:, 1] > 0)):
        raise PlotError(f"{folder}/bands.csv holds a band whose top is not above its bottom")
    return table


def band_edges(folder, run, out):
    table = read_bands(folder)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for band, low, high in table:
        axis.plot([band, band], [low / 1e9, high / 1e9], linewidth=6, color="tab:blue")
    axis.axhspan(*TARGET_RANGE, color="tab:orange", alpha=0.2, label="3.85 to 4.03 GHz")
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency over vtune 0.35 to 1.30 V (GHz)")
    axis.set_title(f"Oscillator bands, osc bench at tt\n(schematic, extracted prescaler; {run})", fontsize=9)
    axis.legend()
    axis.grid(True, alpha=0.3)
    return saved(figure, Path(out) / "bands.png")


def read_tuning(folder):
    """The lock band's code, its oscillator runs, and its spline with slope (Hz, Hz/V)."""
    folder = Path(folder)
    runs = read_csv(folder / "tuning_runs.csv", ["band", "vtune_v", "frequency_hz"], rows=4)
    curve = read_csv(folder / "tuning.csv", ["band", "vtune_v", "frequency_hz", "slope_hz_per_v"], rows=4)
    bands = set(runs[:, 0]) | set(curve[:, 0])
    if len(bands) != 1:
        raise PlotError(f"{folder}: the tuning tables hold the bands {sorted(bands)}, not one")
    for table in (runs, curve):
        if not (np.all(np.isfinite(table)) and np.all(np.diff(table[:, 1]) > 0) and np.all(table[:, 2] > 0)):
            raise PlotError(f"{folder}: a tuning table does not rise in vtune or holds an unusable frequency")
    return int(bands.pop()), runs[:, 1:], curve[:, 1:]


def tuning_curves(folder, run, out):
    band, runs, curve = read_tuning(folder)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    upper.plot(curve[:, 0], curve[:, 1] / 1e9, color="tab:blue", label="spline")
    upper.plot(runs[:, 0], runs[:, 1] / 1e9, "o", markersize=4, color="tab:blue", label="oscillator runs")
    upper.axhspan(*TARGET_RANGE, color="tab:orange", alpha=0.2, label="3.85 to 4.03 GHz")
    upper.set_ylabel("frequency (GHz)")
    upper.legend(fontsize=7)
    lower.plot(curve[:, 0], curve[:, 2] / 1e6, color="tab:green")
    lower.axhspan(108, 132, color="0.9", label="120 MHz/V within 10%")
    lower.set_xlabel("vtune (V)")
    lower.set_ylabel("slope of the band (MHz/V)")
    lower.legend(fontsize=7)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    upper.set_title(f"Tuning curve of band {band}, the lock band, model bench at tt\n"
                    f"(schematic, extracted prescaler; {run})", fontsize=9)
    return saved(figure, Path(out) / "tuning.png")


def phase_noise(folder, run, out):
    path = Path(folder) / "phase_noise.csv"
    if not path.is_file():
        raise PlotError(f"no file {path}")
    try:
        return noise_plot.phase_noise(folder, f"noise bench at tt, {run}", Path(out) / "phase_noise.png")
    except ValueError as failure:
        raise PlotError(str(failure)) from None


def read_lock(folder):
    """Lock trace at N = 32 and its lock time (s): the first edge from which the phase error holds the band."""
    table = read_csv(Path(folder) / "lock_n32.csv", TRACE_COLUMNS.split(","), rows=LOCK_HOLD)
    times, errors = table[:, 0], table[:, 3]
    if not (np.all(np.isfinite(table[:, :3])) and np.all(np.diff(times) > 0)) or np.any(np.isinf(errors)):
        raise PlotError(f"{folder}/lock_n32.csv holds a time that does not rise or an unusable value")
    start = first_hold(np.where(np.isnan(errors), np.inf, errors), LOCK_BAND, LOCK_HOLD)
    if start is None:
        raise PlotError(f"{folder}/lock_n32.csv never holds the phase error within 20 ps")
    lock = float(times[start])
    printed = bench_figure(folder, "lock_n32_us")
    if printed is not None and abs(printed * 1e-6 - lock) > LOCK_AGREEMENT:
        raise PlotError(f"{folder}: the trace locks at {lock * 1e6:.3f} us, the bench printed {printed:.3f} us")
    return table, lock


def lock_transient(folder, run, out):
    table, lock = read_lock(folder)
    time = table[:, 0] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.0), dpi=100, sharex=True)
    axes[0].step(time, table[:, 1], where="post", color="tab:blue")
    axes[0].set_ylabel("band code")
    axes[0].set_ylim(-0.5, 15.5)
    axes[0].set_yticks([0, 3, 6, 9, 12, 15])
    axes[1].plot(time, table[:, 2], color="tab:green")
    axes[1].set_ylabel("vtune (V)")
    axes[2].plot(time, table[:, 3] * 1e12, ".", markersize=1.5, color="tab:red")
    # linear within a few ps, so the 20 ps band and the search's nanoseconds share one axis
    axes[2].set_yscale("symlog", linthresh=5)
    axes[2].set_yticks([-1000, -100, -20, 0, 20, 100, 1000], ["-1000", "-100", "-20", "0", "20", "100", "1000"])
    axes[2].axhspan(-LOCK_BAND * 1e12, LOCK_BAND * 1e12, color="0.85", label="20 ps band")
    axes[2].set_ylabel("phase error (ps)")
    axes[2].set_xlabel("time from reset (us)")
    for axis in axes:
        axis.axvline(lock * 1e6, color="black", linestyle="--", linewidth=0.9)
        axis.grid(True, alpha=0.3)
    axes[2].plot([], [], color="black", linestyle="--", linewidth=0.9,
                 label=f"lock at {lock * 1e6:.3f} us ({LOCK_HOLD} cycles within 20 ps)")
    axes[2].legend(fontsize=7, loc="upper right")
    axes[0].set_title("Lock from reset with the band search at N = 32, model bench at tt\n"
                      "(model with the controller RTL, fitted to schematic blocks and the extracted prescaler)\n"
                      f"{run}", fontsize=8)
    return saved(figure, Path(out) / "lock_transient.png")


DRAWINGS = {"step": step_response, "bands": band_edges, "tuning": tuning_curves, "noise": phase_noise,
            "lock": lock_transient}


def layout(gds, png, words):
    """Draw a GDS with KLayout's Python, as the Makefile does."""
    python = os.environ.get("PYTHON_EXE") or sys.executable
    result = subprocess.run([python, str(HERE / "layout_png.py"), str(gds), str(png), *words],
                            capture_output=True, text=True)
    if result.returncode != 0 or not Path(png).is_file():
        raise PlotError(f"layout_png.py failed on {gds}: {result.stderr.strip()[-300:]}")
    return png


def draw_all(signoff_dir, run, out):
    """Every plot from the run folders of one sign-off run; returns the failures by plot."""
    signoff_dir = Path(signoff_dir)
    if not signoff_dir.is_dir():
        raise PlotError(f"no sign-off folder {signoff_dir}")
    failures = {}
    for name, drawing in DRAWINGS.items():
        try:
            print(f"{name}: {drawing(signoff_dir / BENCHES[name], run, out)}", flush=True)
        except PlotError as failure:
            failures[name] = str(failure)
            print(f"{name}: NOT DRAWN, {failure}", flush=True)
    for png, (source, words) in LAYOUTS.items():
        gds = (signoff_dir / source).resolve()
        if not gds.is_file():
            print(f"{png}: not redrawn, the run holds no {source}", flush=True)
            continue
        try:
            print(f"{png}: {layout(gds, Path(out) / png, words)}", flush=True)
        except PlotError as failure:
            failures[png] = str(failure)
            print(f"{png}: NOT DRAWN, {failure}", flush=True)
    return failures


def main(argv):
    words = list(argv[1:])
    out = HERE
    if "--out" in words:
        at = words.index("--out")
        if at + 1 >= len(words):
            sys.exit("plots: --out needs a folder")
        out = Path(words[at + 1])
        del words[at:at + 2]
    if len(words) != 3 or words[0] not in ("all", *DRAWINGS):
        sys.exit(__doc__.strip())
    kind, folder, run = words
    Path(out).mkdir(parents=True, exist_ok=True)
    try:
        if kind == "all":
            failures = draw_all(folder, run, out)
            if failures:
                sys.exit(f"plots: {len(failures)} plots not drawn: {', '.join(failures)}")
        else:
            print(DRAWINGS[kind](Path(folder), run, out))
    except PlotError as failure:
        sys.exit(f"plots: {failure}")


if __name__ == "__main__":
    main(sys.argv)
