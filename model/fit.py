"""Block runs that only the model bench makes: the filter's own response, the detector and the divider delay."""

from pathlib import Path

import numpy as np

from fukal import measure
from fukal.corners import ROOT
from fukal.ngspice import read_wrdata, run
from fukal.settings import F_TARGET, MAX_STEP, VMID

from .loop_model import ModelError

# AC grid of the filter run, wide enough for every loop frequency up to fref
AC_START = 1e3
AC_STOP = 1e9
AC_POINTS = 200

# Tank-like drive of vco_buf, as in the div bench
TANK_AMPLITUDE = 0.3
TANK_COMMON_MODE = 0.9
TANK_OHMS = 250
FDIV_LOAD = 70e-15
DIVIDER_STOP = 26e-9


def filter_response(header, netlist, folder, vtune, c_cp_out, c_vtune, vmid=VMID):
    """Frequencies and transimpedance from cp_out current to vtune of the lf cell.

    The pump's output capacitance and the oscillator's vtune capacitance are
    added as measured. A 1 Gohm resistor from a source at vtune sets the
    operating point, so the preset switches sit at their lock bias and the
    resistor is invisible above a few hertz.
    """
    folder = Path(folder)
    if min(c_cp_out, c_vtune) < 0:
        raise ModelError("block capacitances must not be negative")
    deck = f"""* lf transimpedance at vtune {vtune:.4f} V with the block loads
.include {header}
.include {netlist}

Vmid vmid 0 {vmid}
Vpreset preset 0 0
Vbias bias 0 {vtune}
Rbias bias cp_out 1e9
Xlf 0 cp_out vtune vmid preset lf
Cpump cp_out 0 {c_cp_out:.6g}
Coscillator vtune 0 {c_vtune:.6g}
Idrive 0 cp_out dc 0 ac 1

.control
set num_threads=1
ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}
wrdata filter_response.txt real(v(vtune)) imag(v(vtune))
.endc
.end
"""
    (folder / "filter_response.txt").unlink(missing_ok=True)
    run(deck, folder, "filter_response")
    data = read_wrdata(folder / "filter_response.txt", ["real", "imag"])
    impedance = data["real"] + 1j * data["imag"]
    if data["time"].size < AC_POINTS or not np.all(np.isfinite(impedance)):
        raise ModelError("the lf AC run gave too few or unusable points")
    return data["time"], impedance


def detector(header, netlist, folder, vtune, vdd):
    """Delay from a detector input to its pump switch, and the reset pulse width.

    The pfd drives the pump at code 00, as in the loop, with the pump's output
    held at vtune. ref and fb rise together each cycle, so up and dn both
    rise and the reset ends them.
    """
    folder = Path(folder)
    edge = "60p 60p 3.94n 8n"
    deck = f"""* pfd into the pump, ref and fb aligned
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref ref 0 pulse(0 {vdd} 2n {edge})
Vfb fb 0 pulse(0 {vdd} 2n {edge})
Xbias vdd 0 en iref_cp iref_vco vmid bias
Xpfd vdd 0 ref fb up upb dn dnb inwin 0 pfd
Xcp vdd 0 en iref_cp 0 0 up upb dn dnb out cp
Vout out 0 {vtune}
Cinwin inwin 0 50f

.options method=trap
.control
set num_threads=1
tran 1p 26n 0 2p
wrdata detector.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
"""
    (folder / "detector.txt").unlink(missing_ok=True)
    run(deck, folder, "detector")
    data = read_wrdata(folder / "detector.txt", ["ref", "fb", "up", "dn"])
    return detector_figures(data, vdd)


def detector_figures(data, vdd, start=9e-9):
    """Mean input-to-output delay and mean pulse width of up and dn after start."""
    delays, widths = [], []
    for source, output in (("ref", "up"), ("fb", "dn")):
        inputs = measure.crossings(data["time"], data[source], vdd / 2, "rise")
        rises = measure.crossings(data["time"], data[output], vdd / 2, "rise")
        falls = measure.crossings(data["time"], data[output], vdd / 2, "fall")
        inputs = inputs[inputs > start]
        if inputs.size < 2:
            raise measure.MeasureError(f"only {inputs.size} {source} edges after {start:g} s")
        for edge in inputs:
            after = rises[(rises > edge) & (rises < edge + 2e-9)]
            if after.size == 0:
                raise measure.MeasureError(f"no {output} pulse within 2 ns of a {source} edge")
            ends = falls[falls > after[0]]
            if ends.size == 0:
                raise measure.MeasureError(f"the {output} pulse at {after[0]:g} s never ends")
            delays.append(after[0] - edge)
            widths.append(ends[0] - after[0])
    return {"delay": float(np.mean(delays)), "reset": float(np.mean(widths))}


def divider_delay(header, netlist, folder, frequency=F_TARGET):
    """Tank rising crossing to fdiv rising edge, through vco_buf and the divider at N = 32.

    The delay is taken modulo one tank cycle, because the edge that set the
    divider's last stage is not known from the waves alone.
    """
    folder = Path(folder)
    deck = f"""* vco_buf and divider from a tank-like source
.include {header}
.include {netlist}
.include {ROOT / "spice" / "divider.spice"}

Vdd vdd 0 {{vdd}}
Vs1 s1 0 {{vdd}}
Vs0 s0 0 0
Vtank tank 0 sin({TANK_COMMON_MODE} {TANK_AMPLITUDE} {frequency:g})
Rtank tank tankp {TANK_OHMS}
Xbuf vdd 0 vdd tankp clk vco_buf
Xdiv vdd 0 clk s1 s0 fdiv divider
Cfdiv fdiv 0 {FDIV_LOAD:g}

.options method=trap
.control
set num_threads=1
tran {MAX_STEP:g} {DIVIDER_STOP:g} 0 {MAX_STEP:g}
wrdata divider_delay.txt v(tank) v(fdiv)
.endc
.end
"""
    (folder / "divider_delay.txt").unlink(missing_ok=True)
    run(deck, folder, "divider_delay")
    data = read_wrdata(folder / "divider_delay.txt", ["tank", "fdiv"])
    swing = float(np.max(data["fdiv"]) - np.min(data["fdiv"]))
    if swing < 1.0:
        raise measure.MeasureError(f"fdiv swings only {swing:.2f} V")
    half = 0.5 * float(np.max(data["fdiv"]) + np.min(data["fdiv"]))
    tank = measure.crossings(data["time"], data["tank"], TANK_COMMON_MODE, "rise")
    fdiv = measure.crossings(data["time"], data["fdiv"], half, "rise")
    return edge_delay(tank, fdiv[fdiv > 4e-9])


def edge_delay(fast_edges, slow_edges):
    """Median delay from the last fast edge before each slow edge."""
    fast = np.asarray(fast_edges, dtype=float)
    delays = [edge - fast[fast < edge][-1] for edge in np.asarray(slow_edges, dtype=float)
              if np.any(fast < edge)]
    if not delays:
        raise measure.MeasureError("no fast edge before a slow edge")
    return float(np.median(delays))


def tuning_gain(coeffs, vtune, frequency, vmid=VMID):
    """Kvco of a lock point at vtune and frequency, from one band's tuning cubic.

    The varactor's dC/dV at vtune is the same in every band, and with the coil
    fixed Kvco goes as frequency cubed for the same dC/dV, so the cubic's slope
    is scaled from the band's own frequency at vtune to the lock frequency.
    """
    try:
        c0, c1, c2, c3 = (float(value) for value in coeffs)
    except (TypeError, ValueError):
        raise ModelError(f"coeffs must be four numbers, c0 to c3: {coeffs!r}") from None
    offset = vtune - vmid
    band_frequency = c0 + offset * (c1 + offset * (c2 + offset * c3))
    slope = c1 + offset * (2 * c2 + offset * 3 * c3)
    if not np.isfinite(band_frequency) or band_frequency <= 0 or frequency <= 0:
        raise ModelError("the tuning cubic gives no positive frequency there")
    if slope <= 0:
        raise ModelError(f"the tuning slope at {vtune:.3f} V is not positive")
    return slope * (frequency / band_frequency) ** 3
