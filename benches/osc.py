#!/usr/bin/env python3
"""Band edges, tank device range and clk_out over the tuning window, at the corner sign-off gives."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukal import blocks, measure, oscillator
from fukal.corners import ROOT
from fukal.ngspice import SimulationError, signoff_paths
from fukal.settings import VTUNE_WINDOW


def main():
    header, netlist, folder = signoff_paths()
    started = time.time()
    devices = oscillator.tank_devices(Path(netlist).read_text() + (ROOT / "spice" / "vco.spice").read_text())
    low, high = [], []
    worst = None
    waves = []
    for band in range(16):
        points = [oscillator.point(header, netlist, band, vtune, folder, devices, wave=True) for vtune in VTUNE_WINDOW]
        edges = [found["frequency"] for found in points]
        waves.append([(found["wave"], found["frequency"]) for found in points])
        low.append(min(edges))
        high.append(max(edges))
        for vtune, found in zip(VTUNE_WINDOW, points):
            limit = found["range"]
            if worst is None or limit["value"] > worst[0]["value"]:
                worst = (limit, band, vtune)
        print(f"band {band}: {low[-1] / 1e9:.4f} to {high[-1] / 1e9:.4f} GHz, device range "
              f"{max(found['range']['value'] for found in points):.3f} V", file=sys.stderr)
    with open(folder / "bands.csv", "w") as table:
        table.write("band,f_low_hz,f_high_hz\n")
        for band, (bottom, top) in enumerate(zip(low, high)):
            table.write(f"{band},{bottom:.6e},{top:.6e}\n")
    limit, band, vtune = worst
    print(f"largest: {limit['device']} {limit['pair']} at band {band}, vtune {vtune} V", file=sys.stderr)
    print(f"f_low_ghz = {min(low) / 1e9:.4f}")
    print(f"f_high_ghz = {max(high) / 1e9:.4f}")
    print(f"overlap_min = {oscillator.overlap(low, high):.3f}")
    print(f"oxide_v_max = {limit['value']:.3f}", flush=True)

    # clk_out at the duty loop's settled trim, both ends of the window of the band that holds 4 GHz
    vdd = blocks.corner_vdd()
    clock_band = oscillator.clock_band(low, high)
    clocks = []
    for vtune_end, ((time_axis, tankn), frequency) in zip(VTUNE_WINDOW, waves[clock_band]):
        clock = oscillator.settled_clock(header, netlist, vdd, time_axis, tankn, frequency, folder,
                                         f"clock_b{clock_band}_v{vtune_end:.3f}")
        clocks.append(clock)
        print(f"clk_out at band {clock_band}, vtune {vtune_end} V, {frequency / 1e9:.4f} GHz: trim "
              f"{clock['trim']:.4f} V after {clock['runs']} runs, duty {clock['duty_pct']:.2f}%, "
              f"{clock['low_v']:.3f} to {clock['high_v']:.3f} V", file=sys.stderr)
    clock = oscillator.clock_worst(clocks)
    print(f"bench minutes: {(time.time() - started) / 60:.1f}", file=sys.stderr)
    print(f"clk_duty_min_pct = {clock['duty_min_pct']:.2f}")
    print(f"clk_duty_max_pct = {clock['duty_max_pct']:.2f}")
    print(f"clk_low_max_pct = {100 * clock['low_v_max'] / vdd:.2f}")
    print(f"clk_high_min_pct = {100 * clock['high_v_min'] / vdd:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as failure:
        sys.exit(f"osc bench failed: {failure}")
