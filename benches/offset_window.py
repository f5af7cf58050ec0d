#!/usr/bin/env python3
"""Static offset of the loop's held-filter runs at both ends of the tuning window and at vmid."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fukal import blocks, measure, offset, pump  # noqa: E402
from fukal.ngspice import SimulationError, signoff_paths  # noqa: E402
from fukal.settings import VMID, VTUNE_WINDOW  # noqa: E402


def main():
    header, netlist, folder = signoff_paths()
    vdd = blocks.corner_vdd()
    offsets = []
    for vtune in (VTUNE_WINDOW[0], VMID, VTUNE_WINDOW[1]):
        load = blocks.vtune_capacitance(header, netlist, folder, vtune, vdd)
        found = offset.static_offset(header, netlist, folder / "offset", vdd, vtune,
                                     f"Cvtune_load vtune 0 {load:.4e}")
        print(f"vtune {vtune:.3f} V: offset {found['offset'] * 1e12:+.2f} ps, reset "
              f"{found['reset'] * 1e12:.0f} ps, {load * 1e15:.0f} fF on vtune, {found['runs']} runs", flush=True)
        offsets.append(found["offset"])
    print(f"offset_ps = {pump.worst_magnitude(offsets) * 1e12:+.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as failure:
        sys.exit(f"offset window failed: {failure}")
