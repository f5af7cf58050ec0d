"""Behavioural FUKAL loop in ngspice, started in lock, with a reference phase step."""

import os
import resource
import subprocess
from pathlib import Path

import numpy as np

from fukal.corners import ROOT
from fukal.measure import phase_errors
from fukal.ngspice import SimulationError, read_wrdata, run

SOURCE = ROOT / "model" / "oscillator.va"
OSDI = ROOT / "build" / "model" / "oscillator.osdi"
LOOP_FILTER = ROOT / "spice" / "lf.spice"

KEYS = ("fref", "n", "vmid", "coeffs", "icp_up", "icp_dn", "reset_s", "div_delay_s",
        "c_cp_out", "c_vtune", "vtune0")

# fixed parts of the behavioural blocks
EDGE = 50e-12
FLOP_DELAY = 10e-12
GATE_DELAY = 1e-12
BRIDGE_DELAY = 1e-12
SWING = 1.0

# The reference crosses the bridge threshold 0.1 mV below its PWL corner, so its
# edge lands on the corner's breakpoint instead of on the next time step.
REF_THRESHOLD = 0.5 * SWING - 1e-4

# The oscillator starts at its trough, so its first rising crossing is a quarter
# cycle in and the bridge sees a clean low at the operating point.
START_PHASE = -0.25
OVERSHOOT = 50e-15

DEFAULT_MAX_STEP = 10e-12
TRACE_STEP = 1e-9
EVENTS = ("ref", "fdiv", "up", "dn")


class ModelError(ValueError):
    pass


def check(params):
    """Raise on a missing, extra or unusable parameter; return the numbers used."""
    if not isinstance(params, dict):
        raise ModelError("params must be a dict")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ModelError(f"params lack {', '.join(missing)}")
    unknown = sorted(set(params) - set(KEYS) - {"filter"})
    if unknown:
        raise ModelError(f"unknown params {', '.join(unknown)}")
    values = {}
    for key in KEYS:
        if key == "coeffs":
            continue
        try:
            values[key] = float(params[key])
        except (TypeError, ValueError):
            raise ModelError(f"{key} is not a number: {params[key]!r}") from None
        if not np.isfinite(values[key]):
            raise ModelError(f"{key} is not finite")
    coeffs = params["coeffs"]
    try:
        coeffs = [float(value) for value in coeffs]
    except (TypeError, ValueError):
        raise ModelError(f"coeffs must be four numbers, c0 to c3: {coeffs!r}") from None
    if len(coeffs) != 4 or not np.all(np.isfinite(coeffs)):
        raise ModelError(f"coeffs must be four finite numbers, c0 to c3: {coeffs!r}")
    values["coeffs"] = coeffs
    if values["n"] != round(values["n"]) or values["n"] < 4:
        raise ModelError(f"n must be a whole number of 4 or more: {params['n']!r}")
    values["n"] = int(round(values["n"]))
    for key in ("fref", "icp_up", "icp_dn", "reset_s"):
        if values[key] <= 0:
            raise ModelError(f"{key} must be positive")
    for key in ("div_delay_s", "c_cp_out", "c_vtune"):
        if values[key] < 0:
            raise ModelError(f"{key} must not be negative")
    if values["reset_s"] <= GATE_DELAY + FLOP_DELAY:
        raise ModelError(f"reset_s must exceed {GATE_DELAY + FLOP_DELAY:g} s")
    if frequency(values, values["vtune0"]) <= 0:
        raise ModelError("the oscillator frequency at vtune0 is not positive")
    return values


def frequency(values, vtune):
    """Oscillator frequency of the tuning polynomial at vtune."""
    c0, c1, c2, c3 = values["coeffs"]
    offset = vtune - values["vmid"]
    return c0 + offset * (c1 + offset * (c2 + offset * c3))


def lock_voltage(params):
    """vtune at which the tuning polynomial gives n times fref, nearest vmid."""
    values = dict(params, vtune0=params.get("vmid", 0.0)) if isinstance(params, dict) else params
    values = check(values)
    c0, c1, c2, c3 = values["coeffs"]
    target = values["n"] * values["fref"]
    roots = np.roots([c3, c2, c1, c0 - target])
    real = [root.real for root in roots if abs(root.imag) < 1e-9 * (1 + abs(root))]
    if not real:
        raise ModelError(f"the tuning polynomial never reaches {target:g} Hz")
    return values["vmid"] + min(real, key=abs)


def static_offset(values):
    """Phase error at which the pump's up and down charges cancel."""
    up, down, reset = values["icp_up"], values["icp_dn"], values["reset_s"]
    if down >= up:
        return reset * (down - up) / up
    return reset * (down - up) / down


def compile_oscillator():
    """Compile the oscillator when its OSDI file is missing or older than the source."""
    if OSDI.exists() and OSDI.stat().st_mtime >= SOURCE.stat().st_mtime:
        return OSDI
    OSDI.parent.mkdir(parents=True, exist_ok=True)
    partial = OSDI.with_name(f"{OSDI.stem}.{os.getpid()}.tmp")
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(partial)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not partial.exists():
        raise SimulationError(f"openvaf failed on {SOURCE}: {result.stdout}{result.stderr}")
    os.replace(partial, OSDI)
    return OSDI


def divider_start(n):
    """Initial count and high count of d_fdiv, and the oscillator edge of its first rise.

    d_fdiv counts up on each input edge and wraps past n, with its output high for
    counts up to high_cycles. Starting just past high_cycles keeps fdiv low at the
    operating point and gives the first rise at edge n - count (counted from 0).
    """
    high = n // 2
    count = high + 1
    return count, high, n - count


def reference_edges(first, period, t_stop, t_step, step):
    """Reference rises and falls, each delayed by step after t_step, and which rises moved."""
    count = int(np.ceil((t_stop - first) / period)) + 1
    rises = first + period * np.arange(count)
    falls = rises + 0.5 * period
    moved = rises > t_step
    rises = np.where(moved, rises + step, rises)
    falls = np.where(falls > t_step, falls + step, falls)
    return rises, falls, moved


def reference_pwl(rises, falls, t_stop):
    """PWL points of the reference, a breakpoint at the middle of every edge."""
    half = 0.5 * EDGE
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - half, 0.0), (rise, 0.5 * SWING), (rise + half, SWING)]
        points += [(fall - half, SWING), (fall, 0.5 * SWING), (fall + half, 0.0)]
    points = [point for point in points if point[0] <= t_stop]
    if points[0][0] >= points[1][0]:
        raise ModelError("the first reference edge starts before time zero")
    return "\n".join(f"+ {time:.12e} {value:g}" for time, value in points)


def deck(values, header, netlist, osdi, t_stop, t_step, step, max_step, name="loop"):
    """The loop deck, the reference rises as placed, and which of them moved."""
    n = values["n"]
    count, high, first_edge = divider_start(n)
    c0, c1, c2, c3 = values["coeffs"]
    f_start = frequency(values, values["vtune0"])

    # first feedback edge, less the bridge delay that the reference shares
    t_feedback = (first_edge - START_PHASE) / f_start + OVERSHOOT + values["div_delay_s"]
    first = t_feedback - static_offset(values)
    period = 1.0 / values["fref"]
    rises, falls, moved = reference_edges(first, period, t_stop, t_step, step)
    vtune0 = values["vtune0"]
    and_delay = values["reset_s"] - FLOP_DELAY
    divider_delay = max(values["div_delay_s"], BRIDGE_DELAY)
    flop_delay = FLOP_DELAY - GATE_DELAY

    text = f"""* FUKAL loop model: {name}
.include {header}
.include {netlist}

* reference
Vref ref_in 0 pwl(
{reference_pwl(rises, falls, t_stop)}
+ )
Aref [ref_in] [ref] reference_bridge
.model reference_bridge adc_bridge in_low={REF_THRESHOLD:.6g} in_high={REF_THRESHOLD:.6g}
+ rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}

* phase detector
Vhigh high_in 0 {SWING:g}
Ahigh [high_in] [high] reference_bridge
Aup high ref null reset up up_b detector_flop
Adn high fdiv null reset dn dn_b detector_flop
Areset [up dn] reset reset_gate
.model detector_flop d_dff clk_delay={flop_delay:g} reset_delay={flop_delay:g}
+ set_delay={GATE_DELAY:g} rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g} ic=0
.model reset_gate d_and rise_delay={and_delay:.6g} fall_delay={GATE_DELAY:g}

* pump
Apump [up dn] [up_out dn_out] pump_bridge
.model pump_bridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={EDGE:g} t_fall={EDGE:g}
Bpump 0 cp_out I = {values["icp_up"]:.6g} * v(up_out) - {values["icp_dn"]:.6g} * v(dn_out)

* loop filter and block parasitics
Vmid vmid 0 {values["vmid"]:.6g}
Vpreset preset 0 0
Xlf 0 cp_out vtune vmid preset lf
Ccp_out cp_out 0 {values["c_cp_out"]:.6g}
Cvtune vtune 0 {values["c_vtune"]:.6g}
.ic v(cp_out)={vtune0:.6g} v(vtune)={vtune0:.6g}

* oscillator and divider
Nosc vtune osc oscillator_model
.model oscillator_model oscillator c0={c0:.10g} c1={c1:.6g} c2={c2:.6g} c3={c3:.6g}
+ vmid={values["vmid"]:.6g} phase0={START_PHASE:g} amplitude={SWING:g} overshoot={OVERSHOOT:g}
Aosc [osc] [osc_logic] oscillator_bridge
.model oscillator_bridge adc_bridge in_low=0 in_high=0
+ rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}
Adiv osc_logic fdiv divider
.model divider d_fdiv div_factor={n} high_cycles={high} i_count={count}
+ rise_delay={divider_delay:.6g} fall_delay={divider_delay:.6g}

.options method=trap

.control
set num_threads=1
pre_osdi {osdi}
tran {TRACE_STEP:g} {t_stop:.6g} 0 {max_step:g}
eprint ref fdiv up dn > edges.txt
linearize v(vtune) v(cp_out)
wrdata trace.txt v(vtune) v(cp_out)
.endc
.end
"""
    return text, rises, moved


def read_events(path, names):
    """Rising-edge times of digital nodes from an eprint listing."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no event file {path}")
    rises = {name: [] for name in names}
    previous = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != len(names) + 1:
            continue
        try:
            now = float(words[0])
        except ValueError:
            continue
        levels = [word[0] for word in words[1:]]
        if previous is not None:
            for name, old, new in zip(names, previous, levels):
                if old == "0" and new == "1":
                    rises[name].append(now)
        previous = levels
    if previous is None:
        raise SimulationError(f"{path} holds no events")
    return {name: np.array(times) for name, times in rises.items()}


def run_step(params, header, folder, t_stop, *, t_step, step, max_step=DEFAULT_MAX_STEP, netlist=None):
    """Run the model from lock through a reference phase step of step seconds at t_step.

    t_step and step have no defaults, because the loop bench compares this run
    with a transistor run and both must take the step from fukal.loop.

    Returns the reference and feedback edge times at the detector inputs, the
    phase error of every reference cycle (feedback minus reference), the index
    of the first delayed reference edge, the vtune trace and the CPU time of the
    run. netlist replaces spice/lf.spice (sign-off passes its own). Raises on bad
    params and on any failed run.
    """
    values = check(params)
    header = Path(header)
    netlist = Path(netlist) if netlist else LOOP_FILTER
    for path in (header, netlist):
        if not path.exists():
            raise ModelError(f"no file {path}")
    if not 0 < t_step < t_stop or max_step <= 0 or not np.isfinite(step):
        raise ModelError("need 0 < t_step < t_stop, a finite step and a positive max_step")

    # The bridge must see the output low between two rising crossings.
    if max_step > 0.25 / frequency(values, values["vtune0"]):
        raise ModelError("max_step must stay under a quarter of the oscillator period")

    osdi = compile_oscillator()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("edges.txt", "trace.txt"):
        (folder / stale).unlink(missing_ok=True)
    text, placed, moved = deck(values, header.resolve(), netlist.resolve(), osdi, t_stop,
                               t_step, step, max_step)
    kept = placed <= t_stop - EDGE
    placed = placed[kept]
    delayed = np.nonzero(moved[kept])[0]
    if delayed.size == 0:
        raise ModelError("no reference edge falls after t_step")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(text, folder, "loop")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    edges = read_events(folder / "edges.txt", EVENTS)
    ref, feedback = edges["ref"], edges["fdiv"]
    if ref.size != placed.size:
        raise SimulationError(f"{ref.size} reference edges seen where {placed.size} were placed")
    misplaced = np.max(np.abs(ref - placed - BRIDGE_DELAY))
    if misplaced > OVERSHOOT:
        raise SimulationError(f"a reference edge lands {misplaced:g} s off its place")
    if feedback.size < 3:
        raise SimulationError(f"only {feedback.size} feedback edges")
    errors = phase_errors(ref, feedback)
    trace = read_wrdata(folder / "trace.txt", ["vtune", "cp_out"])
    return {
        "ref_edges": ref,
        "fb_edges": feedback,
        "phase_error": errors,
        "step_index": int(delayed[0]),
        "period": 1.0 / values["fref"],
        "up_edges": edges["up"],
        "dn_edges": edges["dn"],
        "time": trace["time"],
        "vtune": trace["vtune"],
        "cp_out": trace["cp_out"],
        "cpu_s": cpu,
        "log": log,
    }


def step_errors(result):
    """Phase errors from the first delayed reference edge on, less the pre-step mean.

    The first cycle of the run is left out of the mean because the pump has not
    yet acted on it. Returns the errors and the pre-step mean.
    """
    errors = np.asarray(result["phase_error"], dtype=float)
    first = int(result["step_index"])
    if not 3 <= first < errors.size:
        raise ModelError(f"step at edge {first} of {errors.size}: too few edges before or after")
    mean = float(np.mean(errors[1:first]))
    return errors[first:] - mean, mean


def settling_time(errors, period, band=20e-12, hold=32):
    """Time from the step to the first edge that starts hold cycles within band.

    errors start at the first delayed edge. Raises when the run never settles.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ModelError("errors must be a finite 1-D sequence")
    if period <= 0 or band <= 0 or hold < 1:
        raise ModelError("period and band must be positive and hold at least 1")
    inside = np.abs(errors) <= band
    for k in range(errors.size - hold + 1):
        if inside[k:k + hold].all():
            return k * period
    raise ModelError(f"not within {band:g} s for {hold} cycles in {errors.size} edges")
