"""Block runs that the loop script makes at its corner before the loop itself."""

import os

import numpy as np

from . import measure, oscillator
from .settings import F_TARGET, VMID, VTUNE_WINDOW

# Filter nodes preset to the lock voltage, as the loop deck names them
FILTER_NODES = ["xpll.cp_out", "xpll.vtune", "xpll.xlf.c1top"]

# Transistor loop length: the step at 0.1 us, its settling, and 32 cycles
LOOP_STOP = 1.3e-6

TUNE_POINTS = [0.35, 0.575, 0.8, 1.05, 1.30]


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as failure:
        raise measure.MeasureError(f"no usable SIGNOFF_VDD: {failure}")


def solve_vtune(points, frequencies, target):
    """vtune where a cubic through the points gives target, inside the window."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.size < 4 or points.size != frequencies.size:
        raise measure.MeasureError("a cubic needs four or more tuning points")
    coefficients = np.polyfit(points - VMID, frequencies, 3)
    roots = np.roots(coefficients - np.array([0, 0, 0, target]))
    inside = [float(r.real) + VMID for r in roots if abs(r.imag) < 1e-9
              and VTUNE_WINDOW[0] <= float(r.real) + VMID <= VTUNE_WINDOW[1]]
    if not inside:
        raise measure.MeasureError(f"{target / 1e9:.4f} GHz is outside the band's tuning window")
    return min(inside, key=lambda v: abs(v - VMID)), coefficients[::-1]


def pick_band(at_vmid, target):
    """Band whose frequency at vmid lies nearest the target."""
    if len(at_vmid) != 16:
        raise measure.MeasureError(f"band table has {len(at_vmid)} entries, not 16")
    return int(np.argmin(np.abs(np.asarray(at_vmid, dtype=float) - target)))


def lock_point(header, netlist, folder, target=F_TARGET):
    """Band, vtune and the band's tuning curve for the target frequency."""
    at_vmid = [oscillator.frequency(header, netlist, band, VMID, folder) for band in range(16)]
    band = pick_band(at_vmid, target)
    frequencies = [oscillator.frequency(header, netlist, band, v, folder) for v in TUNE_POINTS]
    vtune, coefficients = solve_vtune(TUNE_POINTS, frequencies, target)
    return {"band": band, "vtune": vtune, "coeffs": list(coefficients), "table": at_vmid}
