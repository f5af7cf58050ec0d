"""Block runs that the loop script makes at its corner before the loop itself."""

import os
from pathlib import Path

import numpy as np

from . import measure, oscillator
from .corners import ROOT
from .ngspice import read_wrdata, run
from .settings import F_TARGET, VMID, VTUNE_WINDOW

# Filter nodes preset to the lock voltage, as the loop deck names them
FILTER_NODES = ["xpll.cp_out", "xpll.vtune", "xpll.xlf.zero"]

# Transistor loop length: the step at 0.1 us, its settling, and 32 cycles
LOOP_STOP = 0.65e-6

TUNE_POINTS = [0.35, 0.575, 0.8, 1.05, 1.30]


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as failure:
        raise measure.MeasureError(f"no usable SIGNOFF_VDD: {failure}")


def solve_vtune(points, frequencies, target, window=VTUNE_WINDOW):
    """vtune where a cubic through the points gives target, inside the window."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.size < 4 or points.size != frequencies.size:
        raise measure.MeasureError("a cubic needs four or more tuning points")
    coefficients = np.polyfit(points - VMID, frequencies, 3)
    roots = np.roots(coefficients - np.array([0, 0, 0, target]))
    inside = [float(r.real) + VMID for r in roots if abs(r.imag) < 1e-9
              and window[0] <= float(r.real) + VMID <= window[1]]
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


def _values(path, names):
    words = Path(path).read_text().split()
    if len(words) != len(names):
        raise measure.MeasureError(f"{path}: {len(words)} values for {len(names)} names")
    try:
        return dict(zip(names, (float(word) for word in words)))
    except ValueError as failure:
        raise measure.MeasureError(f"{path}: {failure}")


def pump(header, netlist, folder, vtune, vdd):
    """Up and down currents into vtune, and the pump's capacitance on its output.

    The pump runs from the bias block at code 00, as in the loop.
    """
    folder = Path(folder)
    (folder / "pump.txt").unlink(missing_ok=True)
    deck = f"""* pump currents at vtune {vtune:.4f} V
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en iref_cp iref_vco vmid bias
Xcp vdd 0 en iref_cp 0 0 up upb dn dnb out cp
Vout out 0 dc {vtune} ac 1
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

.control
set num_threads=1
ac lin 1 10e6 10e6
let cout = imag(i(Vout)) / (2 * 3.14159265 * 10e6)
let ca = abs(cout)
set ca = "$&ca"
alter Vup dc={vdd}
alter Vupb dc=0
op
let iup = i(Vout)
set iup = "$&iup"
alter Vup dc=0
alter Vupb dc={vdd}
alter Vdn dc={vdd}
alter Vdnb dc=0
op
let idn = -i(Vout)
set idn = "$&idn"
echo "$iup $idn $ca" > pump.txt
.endc
.end
"""
    run(deck, folder, "pump")
    values = _values(folder / "pump.txt", ["up", "dn", "c_out"])
    for key in ("up", "dn"):
        if not 50e-6 < values[key] < 1e-3:
            raise measure.MeasureError(f"pump {key} current {values[key]:g} A is not a pump's")
    return values


def reset_pulse(header, netlist, folder, vdd):
    """Width of the up and dn pulses with ref and fb aligned."""
    folder = Path(folder)
    edge = "60p 60p 3.94n 8n"
    deck = f"""* PFD reset pulse
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 2n {edge})
Vfb fb 0 pulse(0 {vdd} 2n {edge})
Xpfd vdd 0 ref fb up upb dn dnb inwin pfd
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 10f
Cdnb dnb 0 10f
Cinwin inwin 0 50f

.options method=trap
.control
set num_threads=1
tran 1p 26n 0 2p
wrdata pfd.dat v(up) v(dn)
.endc
.end
"""
    run(deck, folder, "pfd")
    data = read_wrdata(folder / "pfd.dat", ["up", "dn"])
    widths = []
    for name in ("up", "dn"):
        rises = measure.crossings(data["time"], data[name], vdd / 2, "rise")
        falls = measure.crossings(data["time"], data[name], vdd / 2, "fall")
        rises = rises[rises > 9e-9]
        falls = falls[falls > rises[0]] if rises.size else falls
        if rises.size < 2 or falls.size < 2:
            raise measure.MeasureError(f"PFD {name} gave no reset pulses")
        widths.append(float(np.mean(falls[:2] - rises[:2])))
    return float(np.mean(widths))


def vtune_capacitance(header, netlist, folder, vtune, vdd):
    """Capacitance the oscillator puts on vtune, at its operating point."""
    folder = Path(folder)
    deck = f"""* vtune capacitance
.include {header}
.include {netlist}
.include {ROOT}/spice/vco.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en iref_cp iref_vco vmid bias
Xvco vdd 0 en iref_vco vtune 0 0 0 0 tankp tankn vco
Lcoil tankp tankn 2n
Vtune vtune 0 dc {vtune} ac 1

.control
set num_threads=1
ac lin 1 10e6 10e6
let c = abs(imag(i(Vtune)) / (2 * 3.14159265 * 10e6))
echo "$&c" > vtune.txt
.endc
.end
"""
    run(deck, folder, "vtune")
    return _values(folder / "vtune.txt", ["c"])["c"]
