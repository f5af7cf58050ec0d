#!/usr/bin/env python3
"""Band fixed at -40 C, vtune for 4.000 GHz from -40 to 125 C: python3 benches/drift.py PROCESS."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukal import blocks, oscillator
from fukal.corners import ROOT, header
from fukal.ngspice import cells_text
from fukal.settings import F_TARGET, VMID, VTUNE_WINDOW

TEMPERATURES = [-40, 27, 125]


def main(argv):
    process = argv[1] if len(argv) > 1 else "tt"
    folder = ROOT / "build" / "drift" / process
    netlist = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text(cells_text())
    band = None
    for temp in TEMPERATURES:
        path = folder / f"header_{temp}.spice"
        text = header(process).replace(".temp ", "* corner temp ")
        path.write_text(text + f".temp {temp}\n")
        if band is None:
            lock = blocks.lock_point(path, netlist, folder)
            band = lock["band"]
        else:
            frequencies = [oscillator.frequency(path, netlist, band, v, folder) for v in blocks.TUNE_POINTS]
            lock = {"band": band}
            lock["vtune"], _ = blocks.solve_vtune(blocks.TUNE_POINTS, frequencies, F_TARGET, (0.0, 1.8))
        print(f"{process} {temp:4d} C: band {band}, vtune {lock['vtune']:.3f} V "
              f"(window {VTUNE_WINDOW[0]} to {VTUNE_WINDOW[1]} V, vmid {VMID} V)")


if __name__ == "__main__":
    main(sys.argv)
