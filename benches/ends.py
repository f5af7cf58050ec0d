#!/usr/bin/env python3
"""The bands at the ends of the range, and band 0 at vmid: python3 benches/ends.py [mim_high]"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukal import blocks, corners, measure, oscillator
from fukal.ngspice import SimulationError, signoff_paths
from fukal.settings import F_TARGET, N_LOCK, VTUNE_WINDOW
from model.bench import count_hz
from swing import with_loads

TOP_BAND = 0
BOTTOM_BAND = 15


def count_error(frequency, target=F_TARGET, ratio=N_LOCK):
    """Error of the search's 256-cycle count of a band running at frequency, in counts.

    The search reads it rounded up or down, by the phase at which its window
    starts, so a figure of -3.4 reads -3 or -4.
    """
    if not np.isfinite(frequency) or frequency <= 0:
        raise measure.MeasureError(f"no usable oscillator frequency ({frequency})")
    return (frequency - target) / count_hz(ratio)


def main(argv):
    if argv not in ([], ["mim_high"]):
        sys.exit("usage: ends.py [mim_high]")
    mim_high = bool(argv)
    started = time.time()
    header, netlist, folder = signoff_paths()
    folder = Path(folder)
    if mim_high:
        header_high = folder / "header_mim_high.spice"
        header_high.write_text("* resistor and MIM corners high\n"
                               + corners.set_passives(Path(header).read_text(), corners.high_end))
        header = header_high
        print(f"resistors and MIM high, header {header}", file=sys.stderr)
    loaded = folder / "oscillator_and_loads.spice"
    loaded.write_text(with_loads(Path(netlist).read_text()))

    top = oscillator.frequency(header, loaded, TOP_BAND, VTUNE_WINDOW[1], folder)
    vmid = blocks.bias_vmid(header, loaded, folder, blocks.corner_vdd())
    at_vmid = oscillator.frequency(header, loaded, TOP_BAND, vmid, folder)
    print(f"band {TOP_BAND}: {top / 1e9:.4f} GHz at {VTUNE_WINDOW[1]} V, {at_vmid / 1e9:.4f} GHz at "
          f"vmid {vmid:.4f} V", file=sys.stderr)
    figures = {"f_top_ghz": f"{top / 1e9:.4f}", "count_error_vmid": f"{count_error(at_vmid):.2f}"}

    # High MIM only lowers band 15, so the crossings leave it out
    if not mim_high:
        bottom = oscillator.frequency(header, loaded, BOTTOM_BAND, VTUNE_WINDOW[0], folder)
        print(f"band {BOTTOM_BAND}: {bottom / 1e9:.4f} GHz at {VTUNE_WINDOW[0]} V", file=sys.stderr)
        figures["f_bottom_ghz"] = f"{bottom / 1e9:.4f}"

    print(f"bench minutes: {(time.time() - started) / 60:.1f}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, ValueError) as failure:
        sys.exit(f"ends bench failed: {failure}")
