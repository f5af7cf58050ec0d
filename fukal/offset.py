"""Static phase offset of the detector and pump with the loop filter held."""

from pathlib import Path

import numpy as np

from . import measure
from .ngspice import SimulationError, read_wrdata, run
from .settings import FREF

PERIOD = 1 / FREF
FIRST_EDGE = 2e-9
REF_EDGE = 100e-12
FB_EDGE = 60e-12
MAX_STEP = 10e-12

# The replica loop needs about 80 ns after the first detector cycles; a
# shorter run reads the dump node before it has settled. The count is even
# because ref_buf's divide-by-2 moves every other ref edge by about 0.5 ps.
SETTLE_CYCLES = 10
COUNT_CYCLES = 2

MAX_RUNS = 6
FIRST_SHIFT = 100e-12
LARGEST_STEP = 1e-9

# Near lock the charge slope is about 290 uA against the pump's 250 uA, because
# the lagging pulse stretches when both flip-flops set together.
NOMINAL_CURRENT = 290e-6

# A zero taken on a measured slope may lie further from the last run than one
# taken on the nominal pump current.
TOLERANCE_MEASURED = 1.5e-12
TOLERANCE_NOMINAL = 0.5e-12

COLUMNS = ["ref", "fb", "up", "dn", "icp", "vtune"]


def counted_edges():
    """Reference source edges of the counted cycles."""
    return FIRST_EDGE + PERIOD * np.arange(SETTLE_CYCLES, SETTLE_CYCLES + COUNT_CYCLES)


def stop_time():
    return counted_edges()[-1] + 0.5 * PERIOD + 0.6e-9


def deck(header, netlist, vdd, vtune, delay, extra="", data="offset.txt"):
    """Reference buffer, pfd, pump, bias and held filter with fb delay seconds after the reference source."""
    high = PERIOD / 2 - REF_EDGE
    fb_high = PERIOD / 2 - FB_EDGE
    save_from = counted_edges()[0] - 0.5 * PERIOD - 1e-9
    return f"""* static offset, vtune {vtune:.4f} V, fb source {delay * 1e12:+.2f} ps
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}

* reference pin from 50 ohm
Vref ref_source 0 pulse(0 {vdd} {FIRST_EDGE:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {high:.6e} {PERIOD:.6e})
Rref ref_source ref_in 50
Xref vdd 0 vdd ref_in ref clk_ctl ref_buf
Cctl clk_ctl 0 20f

* fdiv from a copy of the P counter's last two inverters
Vfb fb_source 0 pulse(0 {vdd} {FIRST_EDGE + delay:.6e} {FB_EDGE:.3e} {FB_EDGE:.3e} {fb_high:.6e} {PERIOD:.6e})
Xfd2n fd2 fb_source 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfd2p fd2 fb_source vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xfd3n fdiv fd2 0 0 sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xfd3p fdiv fd2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
Cpin fdiv 0 20f

* detector, pump at code 00, bias and filter
Xbias vdd 0 vdd iref_cp iref_vco vmid bias
Xvcodiode iref_vco iref_vco vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpfd vdd 0 ref fdiv up upb dn dnb inwin 0 pfd
Cinwin inwin 0 20f
Xcp vdd 0 vdd iref_cp 0 0 up upb dn dnb pump_out cp
Vsense pump_out cp_out 0
Xlf 0 cp_out vtune vmid 0 lf
{extra}

.ic v(cp_out)={vtune} v(vtune)={vtune} v(xlf.zero)={vtune} v(xpfd.up_state)=0 v(xpfd.dn_state)=0
.options method=trap
.control
set num_threads=1
tran 1p {stop_time():.6e} {save_from:.6e} {MAX_STEP}
wrdata {data} v(ref) v(fdiv) v(up) v(dn) i(vsense) v(vtune)
.endc
.end
"""


def pulse_widths(time, value, level, starts, span):
    """Width of the first pulse that rises within span after each start."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for start in starts:
        found = rises[(rises >= start) & (rises < start + span)]
        if found.size == 0:
            raise measure.MeasureError(f"no pulse within {span:g} s of {start:g} s")
        ends = falls[falls > found[0]]
        if ends.size == 0:
            raise measure.MeasureError(f"pulse at {found[0]:g} s never ends")
        widths.append(ends[0] - found[0])
    return np.array(widths)


def cycle_figures(data, level, period=PERIOD):
    """Phase error, net charge into cp_out and mean pulse width per reference cycle.

    Counts every whole reference cycle of the data, each taken from half a
    period before its reference edge to half a period after, so that the
    pulses lie well inside it. The phase error is fb at the pfd input less
    ref at the pfd input, rising through level.
    """
    time = data["time"]
    ref = measure.crossings(time, data["ref"], level, "rise")
    ref = ref[(ref - period / 2 >= time[0]) & (ref + period / 2 <= time[-1])]
    if ref.size < 1:
        raise measure.MeasureError("no whole reference cycle in the data")
    fb = measure.crossings(time, data["fb"], level, "rise")
    if fb.size < 1:
        raise measure.MeasureError("fb never rises in the data")
    errors = []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) > period / 2:
            raise measure.MeasureError(f"no fb edge within half a period of {edge:g} s")
        errors.append(nearest - edge)
    errors = np.array(errors)
    early = np.minimum(ref, ref + errors) - 0.5e-9
    up = pulse_widths(time, data["up"], level, early, 1.5e-9)
    dn = pulse_widths(time, data["dn"], level, early, 1.5e-9)
    start, stop = ref[0] - period / 2, ref[-1] + period / 2
    inside = (time >= start) & (time <= stop)
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_current = np.interp(span_time, time, data["icp"])
    charge = float(np.sum(np.diff(span_time) * 0.5 * (span_current[1:] + span_current[:-1])))
    return {"phase": float(np.mean(errors)), "charge": charge / ref.size,
            "reset": float(np.mean(0.5 * (up + dn))), "up": float(np.mean(up)),
            "dn": float(np.mean(dn)), "cycles": int(ref.size)}


def secant_search(charge_at, first=FIRST_SHIFT, slope=NOMINAL_CURRENT, runs=MAX_RUNS):
    """Phase error of zero net charge by secant steps, bounded by a count of runs.

    charge_at(shift) runs with fb moved by shift seconds against the reference
    source and returns a dict with at least "phase" (s, measured at the pfd)
    and "charge" (C per cycle). Charge rises with phase error (fb late gives
    up). Returns the zero, the slope it was taken on, the last run's figures
    and every point (phase, charge, shift).
    """
    points = []
    shift = first
    for count in range(1, runs + 1):
        figures = charge_at(shift)
        phase, charge = figures["phase"], figures["charge"]
        if not (np.isfinite(phase) and np.isfinite(charge)):
            raise measure.MeasureError(f"run {count} gave phase {phase} and charge {charge}")
        points.append((phase, charge, shift))
        step_slope, tolerance = slope, TOLERANCE_NOMINAL
        if len(points) >= 2:
            (p0, q0, _), (p1, q1, _) = points[-2], points[-1]
            if abs(p1 - p0) > 1e-14 and (q1 - q0) / (p1 - p0) > 0:
                step_slope, tolerance = (q1 - q0) / (p1 - p0), TOLERANCE_MEASURED
        zero = phase - charge / step_slope
        if abs(zero - phase) <= tolerance:
            return {"offset": zero, "figures": figures, "points": points, "runs": count,
                    "slope": step_slope}
        move = float(np.clip(zero - phase, -LARGEST_STEP, LARGEST_STEP))
        shift = shift + move
    text = ", ".join(f"{q * 1e15:.3f} fC at {p * 1e12:.2f} ps" for p, q, _ in points)
    raise measure.MeasureError(f"no zero of the net charge within {runs} runs: {text}")


def static_offset(header, netlist, folder, vdd, vtune, extra="", *, first=FIRST_SHIFT,
                  slope=NOMINAL_CURRENT):
    """Phase error at which the pfd and pump give zero net charge per reference cycle.

    Runs the reference buffer, pfd, pump (code 00), bias and loop filter with the
    filter held at vtune, the reference through ref_buf from a 50 ohm source and fb
    driven with fdiv-like edges, and finds by secant steps the phase error (fb at the
    pfd input less ref at the pfd input, in seconds) at which the net charge into
    cp_out over a reference cycle is zero. Returns a dict with at least
    "offset" (s), "reset" (mean up/dn pulse width at the offset, s), "runs" (count).
    `extra` is SPICE text added to the deck (a vtune load capacitor, say).
    first (fb source against the reference source, s) and slope (C/s) start the
    search; a caller that knows a nearby zero saves runs with them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = Path(netlist).read_text().lower() if Path(netlist).exists() else ""
    missing = [name for name in ("ref_buf", "pfd", "cp", "bias", "lf") if f".subckt {name} " not in cells]
    if missing:
        raise SimulationError(f"{netlist} lacks {', '.join(missing)}, which the held-filter runs need")
    level = vdd / 2
    tag = f"offset_v{vtune:.3f}"
    last = {}

    def charge_at(shift):
        name = f"{tag}_{len(last.get('runs', [])) + 1}"
        data_file = folder / f"{name}.txt"
        data_file.unlink(missing_ok=True)
        run(deck(header, netlist, vdd, vtune, shift, extra, data_file.name), folder, name)
        data = read_wrdata(data_file, COLUMNS)
        figures = cycle_figures(data, level)
        if figures["cycles"] != COUNT_CYCLES:
            raise measure.MeasureError(f"{name}: {figures['cycles']} cycles counted, not {COUNT_CYCLES}")
        last.setdefault("runs", []).append(name)
        last["data"] = data
        return figures

    found = secant_search(charge_at, first, slope)
    figures = found["figures"]
    shift = found["points"][-1][2] + found["offset"] - found["points"][-1][0]
    return {"offset": found["offset"], "reset": figures["reset"], "runs": found["runs"],
            "slope": found["slope"], "shift": shift,
            "up": figures["up"], "dn": figures["dn"], "charge": figures["charge"],
            "points": found["points"], "data": last["data"]}
