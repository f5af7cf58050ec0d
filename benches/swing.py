#!/usr/bin/env python3
"""Smallest differential tank amplitude over the bands and the tuning window, at the corner sign-off gives."""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukal import blocks, measure, oscillator
from fukal.corners import ROOT
from fukal.ngspice import read_wrdata, run, signoff_paths
from fukal import settings
from fukal.settings import VTUNE_WINDOW

# Blocks on the tank and around it that the oscillator's own configuration does
# not list; their schematics load it as they do in the macro
LOADS = ("bias", "lf", "vco_buf", "prescaler", "out_buf")

# One run a vtune end steps through the 16 bands in Gray code order, so one
# bank bit moves at a time. Each band is held for SLOT and read over the last
# READ of it; the tank's amplitude settles within about 3 ns of a change.
SLOT = 10e-9
READ = 2e-9
EDGE = 100e-12
ORDER = tuple(band ^ (band >> 1) for band in range(16))


def with_loads(netlist_text, root=ROOT):
    """The netlist with the schematic of every load block that it does not define."""
    defined = oscillator.subcircuits(netlist_text)
    parts = [netlist_text]
    for name in LOADS:
        if name not in defined:
            parts.append((root / "spice" / f"{name}.spice").read_text())
    return "\n".join(parts)


def tank_swing(time_axis, tankp, tankn, start, stop=np.inf):
    """Peak differential amplitude, half the peak-to-peak of tankp - tankn from start to stop."""
    time_axis = np.asarray(time_axis, dtype=float)
    diff = np.asarray(tankp, dtype=float) - np.asarray(tankn, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != diff.shape:
        raise measure.MeasureError("tank swing needs equal 1-D time and voltage arrays")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(diff))):
        raise measure.MeasureError("tank waveform holds a NaN or an infinity")
    window = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(window) < 16:
        raise measure.MeasureError(f"fewer than 16 points from {start:g} to {stop:g} s")
    return float(0.5 * (np.max(diff[window]) - np.min(diff[window])))


def smallest(points):
    """The point of least swing, from (swing, band, vtune) tuples."""
    if not points:
        raise measure.MeasureError("no oscillator points")
    return min(points, key=lambda point: point[0])


def slot_ends(count=len(ORDER)):
    """End of each band's slot; the first band also carries the start-up."""
    return [oscillator.SETTLE + READ + index * SLOT for index in range(count)]


def band_sources(vdd, order=ORDER):
    """PWL sources of the four bank bits, stepping through order at the slot ends."""
    ends = slot_ends(len(order))
    lines = []
    for bit, node in zip((3, 2, 1, 0), ("b3", "b2", "b1", "b0")):
        levels = [vdd if (band >> bit) & 1 else 0.0 for band in order]
        points = [f"0 {levels[0]:g}"]
        for end, before, after in zip(ends, levels, levels[1:]):
            if after != before:
                points.append(f"{end:.4e} {before:g} {end + EDGE:.4e} {after:g}")
        lines.append(f"V{node} {node} 0 PWL({' '.join(points)})")
    return lines


def sweep_deck(header, netlist, vtune, vdd, name, data):
    """The osc bench's circuit at one vtune, its bank stepped through every band."""
    text = oscillator.circuit(header, netlist, ORDER[0], f"{vtune}", name)
    for line, source in zip((f"V{node} {node} 0 0" for node in ("b3", "b2", "b1", "b0")), band_sources(vdd)):
        if text.count(line + "\n") != 1:
            raise measure.MeasureError(f"the osc circuit no longer holds {line!r}")
        text = text.replace(line + "\n", source + "\n")
    stop = slot_ends()[-1]
    return text + f""".control
set num_threads=1
{oscillator.OP_FALLBACK}
save v(tankp) v(tankn)
tran {settings.MAX_STEP} {stop:.4e} {oscillator.SETTLE} {settings.MAX_STEP}
wrdata {data} v(tankp) v(tankn)
.endc
.end
"""


def sweep(header, netlist, vtune, vdd, folder):
    """(swing, band, vtune) of every band at one vtune."""
    name = f"swing_v{vtune:.3f}"
    data_file = folder / f"{name}.dat"
    data_file.unlink(missing_ok=True)
    run(sweep_deck(header, netlist, vtune, vdd, name, data_file.name), folder, name)
    data = read_wrdata(data_file, ["tankp", "tankn"])
    return [(tank_swing(data["time"], data["tankp"], data["tankn"], end - READ, end), band, vtune)
            for band, end in zip(ORDER, slot_ends())]


def main():
    header, netlist, folder = signoff_paths()
    started = time.time()
    loaded = folder / "oscillator_and_loads.spice"
    loaded.write_text(with_loads(Path(netlist).read_text()))
    vdd = blocks.corner_vdd()
    points = []
    for vtune in VTUNE_WINDOW:
        found = sweep(header, loaded, vtune, vdd, folder)
        for swing, band, _ in sorted(found, key=lambda point: point[1]):
            print(f"band {band}, vtune {vtune} V: {swing:.4f} V", file=sys.stderr, flush=True)
        points += found
    swing, band, vtune = smallest(points)
    print(f"smallest at band {band}, vtune {vtune} V", file=sys.stderr)
    print(f"bench minutes: {(time.time() - started) / 60:.1f}", file=sys.stderr)
    print(f"vtank_min_v = {swing:.4f}")


if __name__ == "__main__":
    main()
