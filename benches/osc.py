#!/usr/bin/env python3
"""Band edges of the oscillator over the tuning window, at the corner sign-off gives."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukal import oscillator
from fukal.ngspice import signoff_paths
from fukal.settings import VTUNE_WINDOW


def main():
    header, netlist, folder = signoff_paths()
    low, high = [], []
    for band in range(16):
        edges = [oscillator.frequency(header, netlist, band, vtune, folder) for vtune in VTUNE_WINDOW]
        low.append(min(edges))
        high.append(max(edges))
        print(f"band {band}: {low[-1] / 1e9:.4f} to {high[-1] / 1e9:.4f} GHz", file=sys.stderr)
    with open(folder / "bands.csv", "w") as table:
        table.write("band,f_low_hz,f_high_hz\n")
        for band, (bottom, top) in enumerate(zip(low, high)):
            table.write(f"{band},{bottom:.6e},{top:.6e}\n")
    print(f"f_low_ghz = {min(low) / 1e9:.4f}")
    print(f"f_high_ghz = {max(high) / 1e9:.4f}")
    print(f"overlap_min = {oscillator.overlap(low, high):.3f}")


if __name__ == "__main__":
    main()
